# cp_sampler in Magic, run from build/layout (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/cp_sampler.tcl

set grid 0.005

proc snapped {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc paint_box {layer x0 y0 x1 y1} {
    box [snapped $x0]um [snapped $y0]um [snapped $x1]um [snapped $y1]um
    paint $layer
}

proc via_stack {x y layers} {
    foreach layer $layers { paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
}

proc vertical {layer x y0 y1} {
    paint_box $layer [expr {$x - 0.1}] [expr {min($y0, $y1) - 0.15}] [expr {$x + 0.1}] [expr {max($y0, $y1) + 0.15}]
}

proc horizontal {layer x0 x1 y} {
    paint_box $layer $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

proc tap_strip {x0 x1 y diffusion contact} {
    paint_box $diffusion $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    paint_box $contact [expr {$x0 + 0.1}] [expr {$y - 0.08}] [expr {$x1 - 0.1}] [expr {$y + 0.08}]
    horizontal metal1 $x0 $x1 $y
}

# device cells from the kit's generators

proc read_mag {path} {
    set scale 0.01
    set shapes {}
    set layer ""
    foreach line [split [read [open $path]] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1] && $layer ne "checkpaint"} {
            dict lappend shapes $layer [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        }
    }
    return $shapes
}

# pieces of one stripe or gate contact joined by x
proc merged {items} {
    set joined {}
    foreach item [lsort -real -index 0 $items] {
        set last [lindex $joined end]
        if {[llength $joined] && abs([lindex $last 0] - [lindex $item 0]) < 0.01} {
            if {[llength $item] == 3} {
                lset joined end [list [lindex $last 0] [expr {min([lindex $last 1], [lindex $item 1])}] \
                    [expr {max([lindex $last 2], [lindex $item 2])}]]
            }
        } else {
            lappend joined $item
        }
    }
    return $joined
}

# Gate to contact distance is raised on short gates so that a 0.2 um riser over
# the gate lies 0.4 um from the contact stripes' risers: at the minimum 0.21 um
# the clock of the phase generator's toggle coupled so much into its data
# nodes that the toggle stopped at ss.
proc device_cell {model w l nf} {
    global shapes_of
    set pmos [string match *pmos $model]
    # the generator keeps widths on a 10 nm grid: 0.363 um is drawn 0.36 um, within LVS's 1 %
    set finger [expr {round($w / $nf * 100) / 100.0}]
    set spacing [expr {max(0.19, ceil((0.6 - $l / 2.0) / 0.005) * 0.005)}]
    # on fingers under 0.5 um the generator's gate pad comes within 0.17 um of the stripes' Metal1
    if {$finger < 0.5} { set spacing [expr {max($spacing, 0.25)}] }
    set key "$model $finger $l $nf"
    if {[info exists shapes_of($key)]} { return $shapes_of($key) }
    set cell [magic::gencell_makecell sg13g2::$model w $finger l $l nf $nf guard 0 \
        topc $pmos botc [expr {!$pmos}] conn_gates 0 full_metal 1 gate_to_diffcont $spacing]
    load $cell
    save $cell
    set shapes [read_mag $cell.mag]
    set stripes {}
    set gates {}
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    dict for {layer rects} $shapes {
        foreach r $rects {
            lassign $r a b c d
            set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
            set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
            if {[string match *diffc $layer]} { lappend stripes [list [expr {($a + $c) / 2}] $b $d] }
            if {$layer eq "polycont"} { lappend gates [list [expr {($a + $c) / 2}] [expr {($b + $d) / 2}]] }
        }
    }
    set shapes_of($key) [dict create cell $cell bbox [list $x0 $y0 $x1 $y1] \
        stripes [merged $stripes] gates [merged $gates]]
    return $shapes_of($key)
}

# gate kinds

# Each kind is one column of NMOS under PMOS, devices left to right as listed:
# name model w l nf drain gate source bulk, with the schematics' sizes. A net
# that the instance does not bind is the gate's own, on the channel track
# given under locals.
set hvn sg13_hv_nmos
set hvp sg13_hv_pmos
set kinds [dict create \
    inv_lv [dict create locals {} \
        n {{n sg13_lv_nmos 0.5 0.13 1 y a vss vss}} \
        p {{p sg13_lv_pmos 1 0.13 1 y a vddl vddl}}] \
    inv_lv2 [dict create locals {} \
        n {{n sg13_lv_nmos 1 0.13 1 y a vss vss}} \
        p {{p sg13_lv_pmos 2 0.13 1 y a vddl vddl}}] \
    shift [dict create locals {xb 0} \
        n [list "s1 $hvn 4 0.45 2 xb a vss vss" "s2 $hvn 4 0.45 2 h ab vss vss"] \
        p [list "s1 $hvp 0.5 1 1 xb h vdd vdd" "s2 $hvp 0.5 1 1 h xb vdd vdd"]] \
    shift_ref [dict create locals {xb 0} \
        n [list "s1 $hvn 6 0.45 2 xb a vss vss" "s2 $hvn 6 0.45 2 h ab vss vss"] \
        p [list "s1 $hvp 0.5 1 1 xb h vdd vdd" "s2 $hvp 0.5 1 1 h xb vdd vdd"]] \
    trim [dict create locals {} \
        n [list "a $hvn 1 0.45 1 a in vss vss" "b $hvn 1 0.45 1 h inb vss vss"] \
        p [list "c $hvp 0.3 1 1 a h vdd vdd" "d $hvp 0.3 1 1 h a vdd vdd"]] \
    pulse [dict create locals {pd 0} \
        n [list "a $hvn 10 0.45 2 pd in vss vss" "k $hvn 2.5 2 1 pd ib vss vss" "b $hvn 6 0.45 1 h inb vss vss"] \
        p [list "d $hvp 2 0.4 1 pd pd vdd vdd" "m $hvp 6 0.4 1 h pd vdd vdd"]] \
    inv_a [dict create locals {} n "{n $hvn 0.6 0.45 1 y a vss vss}" p "{p $hvp 1.5 0.4 1 y a vdd vdd}"] \
    inv_b [dict create locals {} n "{n $hvn 1 0.45 1 y a vss vss}" p "{p $hvp 2.5 0.4 1 y a vdd vdd}"] \
    inv_c [dict create locals {} n "{n $hvn 1.5 0.45 1 y a vss vss}" p "{p $hvp 3 0.4 1 y a vdd vdd}"] \
    inv_d [dict create locals {} n "{n $hvn 1.5 0.45 1 y a vss vss}" p "{p $hvp 2 0.4 1 y a vdd vdd}"] \
    inv_clock [dict create locals {} n "{n $hvn 2 0.45 1 y a vss vss}" p "{p $hvp 5 0.4 1 y a vdd vdd}"] \
    nand2 [dict create locals {x 0} \
        n [list "a $hvn 1.2 0.45 1 y a x vss" "b $hvn 1.2 0.45 1 x b vss vss"] \
        p [list "a $hvp 1.5 0.4 1 y a vdd vdd" "b $hvp 1.5 0.4 1 y b vdd vdd"]] \
    nand2_wide [dict create locals {x 0} \
        n [list "a $hvn 3 0.45 1 y a x vss" "b $hvn 3 0.45 1 x b vss vss"] \
        p [list "a $hvp 4 0.4 1 y a vdd vdd" "b $hvp 4 0.4 1 y b vdd vdd"]] \
    nand2_decode [dict create locals {x 0} \
        n [list "a $hvn 2.4 0.45 1 y a x vss" "b $hvn 2.4 0.45 1 x b vss vss"] \
        p [list "a $hvp 3 0.4 1 y a vdd vdd" "b $hvp 3 0.4 1 y b vdd vdd"]] \
    nor2_decode [dict create locals {z top} \
        n [list "a $hvn 1.2 0.45 1 y a vss vss" "b $hvn 1.2 0.45 1 y b vss vss"] \
        p [list "a $hvp 6 0.4 1 z a vdd vdd" "b $hvp 6 0.4 1 y b z vdd"]] \
    nand3 [dict create locals {x 0 u 1} \
        n [list "a $hvn 1.2 0.45 1 y a x vss" "b $hvn 1.2 0.45 1 x b u vss" "c $hvn 1.2 0.45 1 u c vss vss"] \
        p [list "a $hvp 1.5 0.4 1 y a vdd vdd" "b $hvp 1.5 0.4 1 y b vdd vdd" "c $hvp 1.5 0.4 1 y c vdd vdd"]] \
    nor2 [dict create locals {z top} \
        n [list "a $hvn 0.6 0.45 1 y a vss vss" "b $hvn 0.6 0.45 1 y b vss vss"] \
        p [list "a $hvp 3 0.4 1 z a vdd vdd" "b $hvp 3 0.4 1 y b z vdd"]] \
    oai [dict create locals {x 0 z top} \
        n [list "a $hvn 4.8 0.45 1 y a x vss" "b $hvn 4.8 0.45 1 x b vss vss" "c $hvn 4.8 0.45 1 x c vss vss"] \
        p [list "a $hvp 6 0.4 1 y a vdd vdd" "b $hvp 4.5 0.4 1 z b vdd vdd" "c $hvp 4.5 0.4 1 y c z vdd"]] \
    drive [dict create locals {w 0 v 1} \
        n [list "t $hvn 1.2 0.45 1 a vdd w vss" "v $hvn 2.4 0.45 1 v a vss vss" \
               "x $hvn 3 0.45 1 y w vss vss" "xb $hvn 3 0.45 1 yb v vss vss"] \
        p [list "t $hvp 3 0.4 1 a vss w vdd" "v $hvp 6 0.4 1 v a vdd vdd" \
               "x $hvp 7.5 0.4 1 y w vdd vdd" "xb $hvp 7.5 0.4 1 yb v vdd vdd"]] \
    drive_phase [dict create locals {w 0 v 1} \
        n [list "t $hvn 1.8 0.45 1 a vdd w vss" "v $hvn 3.6 0.45 1 v a vss vss" \
               "x $hvn 6 0.45 1 y w vss vss" "xb $hvn 6 0.45 1 yb v vss vss"] \
        p [list "t $hvp 4.5 0.4 1 a vss w vdd" "v $hvp 9 0.4 1 v a vdd vdd" \
               "x $hvp 15 0.4 1 y w vdd vdd" "xb $hvp 15 0.4 1 yb v vdd vdd"]] \
    toggle [dict create locals {a 0 ab 1 af top s top-1} \
        n [list "tm $hvn 0.6 0.45 1 tb ckb a vss" "m1 $hvn 0.6 0.45 1 ab a vss vss" \
               "m2 $hvn 0.3 0.45 1 af ab vss vss" "tmf $hvn 0.3 0.45 1 af ck a vss" \
               "ts $hvn 0.6 0.45 1 ab ck s vss" "s1 $hvn 1.2 0.45 1 t s vss vss" \
               "s2 $hvn 2.4 0.45 1 tb t vss vss" "tsf $hvn 0.3 0.45 1 tb ckb s vss"] \
        p [list "tm $hvp 1.5 0.4 1 tb ck a vdd" "m1 $hvp 1.5 0.4 1 ab a vdd vdd" \
               "m2 $hvp 0.6 0.4 1 af ab vdd vdd" "tmf $hvp 0.6 0.4 1 af ckb a vdd" \
               "ts $hvp 1.5 0.4 1 ab ckb s vdd" "s1 $hvp 3 0.4 1 t s vdd vdd" \
               "s2 $hvp 6 0.4 1 tb t vdd vdd" "tsf $hvp 0.6 0.4 1 tb ck s vdd"]] \
]

# floorplan

# Three row pairs, each an NMOS row under a PMOS row with a channel of Metal3
# tracks between them. Every segment is a list of columns placed left to right
# from its own x: a gate instance, a column of explicit devices (NMOS, PMOS),
# a slot kept empty for risers, or an rppd standing across the pair. An at
# item moves on to an explicit x, so that slots in two pairs line up.
set pairs {
    low {base 12 tracks 18}
    mid {base 49 tracks 21}
    top {base 89.5 tracks 41}
}

set segments {
    {low 0 {
        {gate lr inv_lv2 {a ref y lr_ab}}
        {gate lm1 inv_lv {a m1 y lm1_ab}}
        {gate lm0 inv_lv {a m0 y lm0_ab}}
        {gate lps1 inv_lv {a ps1 y lps1_ab}}
        {gate lps0 inv_lv {a ps0 y lps0_ab}}
        {gate sr shift_ref {a ref ab lr_ab h refh}}
        {gate sm1 shift {a m1 ab lm1_ab h m1h}}
        {gate sm0 shift {a m0 ab lm0_ab h m0h}}
        {gate sps1 shift {a ps1 ab lps1_ab h ps1h}}
        {gate sps0 shift {a ps0 ab lps0_ab h ps0h}}
        {gate ck inv_clock {a refh y ck}}
        {gate ckb inv_clock {a ck y ckb}}
        {gate ft toggle {ck ck ckb ckb t T tb Tb}}
    }}
    {low 102 {
        {gate qm1b inv_a {a m1h y qm1b}}
        {gate qm1 inv_a {a qm1b y qm1}}
        {gate qm0b inv_a {a m0h y qm0b}}
        {gate qm0 inv_a {a qm0b y qm0}}
        {gate qp1b inv_a {a ps1h y qp1b}}
        {gate qp1 inv_a {a qp1b y qp1}}
        {gate qp0b inv_a {a ps0h y qp0b}}
        {gate qp0 inv_a {a qp0b y qp0}}
        {gate lt0 inv_lv2 {a t0 y t0b_l}}
        {gate lt1 inv_lv2 {a t1 y t1b_l}}
        {gate lt2 inv_lv2 {a t2 y t2b_l}}
        {gate lt3 inv_lv2 {a t3 y t3b_l}}
        {gate lup inv_lv2 {a up y upb_l}}
        {gate ldn inv_lv2 {a dn y dnb_l}}
        {gate st0 trim {in t0 inb t0b_l a t0_a h t0_h}}
        {gate st1 trim {in t1 inb t1b_l a t1_a h t1_h}}
        {gate st2 trim {in t2 inb t2b_l a t2_a h t2_h}}
        {gate st3 trim {in t3 inb t3b_l a t3_a h t3_h}}
        {gate sup pulse {in up inb upb_l ib ib h up_h}}
        {gate sdn pulse {in dn inb dnb_l ib ib h dn_h}}
    }}
    {mid 0 {
        {gate shaw nand2_decode {a qm1 b n2 y shaw}}
        {gate pmaw nand2_decode {a qm0b b n1 y pmaw}}
        {gate shbw nand2_decode {a qm1 b n3 y shbw}}
        {gate pmbw nor2_decode {a qm1b b n4 y pmbw}}
        {gate tr inv_a {a trb y tr}}
        {gate trb nand2 {a qm1b b qm0 y trb}}
        {gate n2 nand2_decode {a qm0b b T y n2}}
        {gate n1 nand2_decode {a qm1 b Tb y n1}}
        {gate n3 nand2_decode {a qm0b b Tb y n3}}
        {gate n4 nor2_decode {a qm0 b T y n4}}
        {gate sbhn nand2 {a qm1 b qm0 y sbhn}}
        {gate sbh inv_b {a sbhn y sbh}}
        {gate sbhb inv_a {a sbh y sbhb}}
    }}
    {mid 102 {
        {gate pren nand2 {a qm1b b qm0b y pren}}
        {gate plon nand3 {a qp1b b qp0b c sbhn y plon}}
        {gate phin nand3 {a qp1 b qp0b c sbhn y phin}}
        {gate pmidn nand2 {a qp0 b sbhn y pmidn}}
        {gate dpre drive {a pren y pre yb preb}}
        {gate dplo drive {a plon y plo yb plob}}
        {gate dpmid drive {a pmidn y pmid yb pmidb}}
        {gate dphi drive {a phin y phi yb phib}}
        {gate cpo nand2 {a sbhn b pren y cpoff_i}}
        {gate cpo1 inv_a {a cpoff_i y cpoff_j}}
        {gate cpo2 inv_b {a cpoff_j y cpoff}}
    }}
    {mid 204.5 {
        {gate d4o inv_d {a hdn_o y gdn_o}}
        {gate d4d inv_d {a hdn_d y gdn_d}}
        {at 215.0}
        {slot switch_gates 4.4}
        {gate uo nand2_wide {a upe b gup_d y gup_o}}
        {gate ud nand2_wide {a upn b gup_o y gup_d}}
        {gate do nand2_wide {a dne b hdn_d y hdn_o}}
        {gate dd nand2_wide {a dnn b hdn_o y hdn_d}}
        {gate u3 inv_c {a upn y upe}}
        {gate d3 inv_c {a dnn y dne}}
        {gate u2 nand2_wide {a up_h b cpoffb y upn}}
        {gate d2 nand2_wide {a dn_h b cpoffb y dnn}}
        {gate cpoffb inv_b {a cpoff y cpoffb}}
    }}
    {low 235 {
        {col {{MN0A sg13_hv_nmos 8.31 2 1 ib ib vss vss}} {{MPBA sg13_hv_pmos 9.55 2 1 pa pa vdd vdd}}}
        {col {{MN0B sg13_hv_nmos 1.84 2 1 n0b ib vss vss}} {{MPBB sg13_hv_pmos 11.29 2 1 pbb pa vdd vdd}}}
        {col {{MN0S sg13_hv_nmos 2 0.45 1 ib t1_a n0b vss}} {{MPBS sg13_hv_pmos 2 0.4 1 pa t3_h pbb vdd}}}
        {col {{MNAA sg13_hv_nmos 4.75 2 1 pa ib vss vss}} {{MPOA sg13_hv_pmos 12 2 1 xn pa vdd vdd}}}
        {col {{MNAB sg13_hv_nmos 0.363 2 1 nab ib vss vss}} {{MPOB sg13_hv_pmos 5.72 2 1 pob pa vdd vdd}}}
        {col {{MNAS sg13_hv_nmos 1 0.45 1 pa t0_h nab vss}} {{MPOS sg13_hv_pmos 2 0.4 1 xn t2_a pob vdd}}}
        {col {{MNDC sg13_hv_nmos 10 0.5 1 yn xn zn vss}} {{MPUC sg13_hv_pmos 16 0.5 2 yp xp zp vdd}}}
        {col {{MND sg13_hv_nmos 10 1 1 zn yn vss vss}} {{MPU sg13_hv_pmos 16 1 2 zp yp vdd vdd}}}
        {col {{MNU sg13_hv_nmos 10 1 1 zu yn vss vss}} {}}
        {col {{MNUC sg13_hv_nmos 10 0.5 1 xp xn zu vss}} {}}
        {res RN 0.5 28 xn yn}
        {res RP 0.5 28 yp xp}
    }}
    {top 0 {
        {gate pman oai {a pmaw b shab c tr y pman}}
        {gate shan oai {a shaw b pmab c tr y shan}}
        {gate pmbn oai {a pmbw b shbb c vss y pmbn}}
        {gate shbn oai {a shbw b pmbb c vss y shbn}}
        {gate dpa drive_phase {a pman y pma yb pmab}}
        {gate dsa drive_phase {a shan y sha yb shab}}
        {gate dpb drive_phase {a pmbn y pmb yb pmbb}}
        {gate dsb drive_phase {a shbn y shb yb shbb}}
    }}
    {top 102 {
        {col {{MNLO sg13_hv_nmos 16 0.45 4 vlo plo pin vss}} {{MPLO sg13_hv_pmos 40 0.4 8 vlo plob pin vdd}}}
        {col {{MNMID sg13_hv_nmos 16 0.45 4 vmid pmid pin vss}} {{MPMID sg13_hv_pmos 40 0.4 8 vmid pmidb pin vdd}}}
        {col {{MNHI sg13_hv_nmos 16 0.45 4 vhi phi pin vss}} {{MPHI sg13_hv_pmos 40 0.4 8 vhi phib pin vdd}}}
        {col {{MNDPAout sg13_hv_nmos 2 0.45 1 out pmab out vss}} {{MPDPAout sg13_hv_pmos 5 0.4 1 out pma out vdd}}}
        {col {{MNPA sg13_hv_nmos 4 0.45 1 out pma csa vss}} {{MPPA sg13_hv_pmos 10 0.4 2 out pmab csa vdd}}}
        {col {{MNDPAcsa sg13_hv_nmos 2 0.45 1 csa pmab csa vss}} {{MPDPAcsa sg13_hv_pmos 5 0.4 1 csa pma csa vdd}}}
        {col {{MNDSAcsa sg13_hv_nmos 2 0.45 1 csa shab csa vss}} {{MPDSAcsa sg13_hv_pmos 5 0.4 1 csa sha csa vdd}}}
        {col {{MNSA sg13_hv_nmos 4 0.45 1 csa sha vctrl vss}} {{MPSA sg13_hv_pmos 10 0.4 2 csa shab vctrl nwh}}}
        {col {{MNDSAvctrl sg13_hv_nmos 2 0.45 1 vctrl shab vctrl vss}} {{MPDSAvctrl sg13_hv_pmos 5 0.4 1 vctrl sha vctrl nwh}}}
        {slot axis 6.2}
        {col {{MNDSBvctrl sg13_hv_nmos 2 0.45 1 vctrl shbb vctrl vss}} {{MPDSBvctrl sg13_hv_pmos 5 0.4 1 vctrl shb vctrl nwh}}}
        {col {{MNSB sg13_hv_nmos 4 0.45 1 vctrl shb csb vss}} {{MPSB sg13_hv_pmos 10 0.4 2 csb shbb vctrl nwh}}}
        {col {{MNDSBcsb sg13_hv_nmos 2 0.45 1 csb shbb csb vss}} {{MPDSBcsb sg13_hv_pmos 5 0.4 1 csb shb csb vdd}}}
        {col {{MNDPBcsb sg13_hv_nmos 2 0.45 1 csb pmbb csb vss}} {{MPDPBcsb sg13_hv_pmos 5 0.4 1 csb pmb csb vdd}}}
        {col {{MNPB sg13_hv_nmos 4 0.45 1 csb pmb out vss}} {{MPPB sg13_hv_pmos 10 0.4 2 out pmbb csb vdd}}}
        {col {{MNDPBout sg13_hv_nmos 2 0.45 1 out pmbb out vss}} {{MPDPBout sg13_hv_pmos 5 0.4 1 out pmb out vdd}}}
        {col {{MNWH sg13_hv_nmos 1 0.45 1 out sbh nwh vss}} {{MPWH sg13_hv_pmos 2 0.4 1 out sbhb nwh vdd}}}
        {col {{MNHP sg13_hv_nmos 1 0.45 1 out sbh pin vss}} {{MPHP sg13_hv_pmos 2 0.4 1 out sbhb pin vdd}}}
        {col {{MNTA sg13_hv_nmos 1 0.45 1 sel sbhbc out vss}} {{MPTA sg13_hv_pmos 2 0.4 1 sel sbh out vdd}}}
        {col {{MNTC sg13_hv_nmos 2 0.45 1 out sbh dum vss}} {{MPTC sg13_hv_pmos 4 0.4 1 out sbhbc dum vdd}}}
        {col {{MNWO sg13_hv_nmos 2.7 0.45 1 out gdn_o cd vss}} {{MPWO sg13_hv_pmos 3 0.4 1 out gup_o cu vdd}}}
        {col {{MNWD sg13_hv_nmos 2.7 0.45 1 dum gdn_d cd vss}} {{MPWD sg13_hv_pmos 3 0.4 1 dum gup_d cu vdd}}}
        {at 215.0}
        {slot switch_gates 4.4}
        {col {{MNTB sg13_hv_nmos 1 0.45 1 sel sbh vctrl vss}} {{MPTB sg13_hv_pmos 2 0.4 1 sel sbhbc vctrl vdd}}}
        {col {} {{MPWV sg13_hv_pmos 1 1 1 nwh sbh vdd vdd}}}
        {col {{MNPV sg13_hv_nmos 16 0.45 4 pin pre vctrl vss}} {{MPPV sg13_hv_pmos 40 0.4 8 pin preb vctrl nwh}}}
        {col {{MNPC sg13_hv_nmos 16 0.45 4 pin pre c1n vss}} {{MPPC sg13_hv_pmos 40 0.4 8 pin preb c1n nwh}}}
        {col {{MNSC sg13_hv_nmos 40 0.5 4 cd xn zd vss}} {{MPSC sg13_hv_pmos 64 0.5 4 cu xp zs vdd}}}
        {col {{MNS sg13_hv_nmos 40 1 4 zd yn vss vss}} {{MPS sg13_hv_pmos 64 1 4 zs yp vdd vdd}}}
        {gate sbhc inv_b {a sbh y sbhbc}}
        {col {{MN1 sg13_hv_nmos 4 2 1 o1 o1 vss vss}} {{MPT sg13_hv_pmos 32 1 2 tl yp vdd vdd}}}
        {col {{MN2 sg13_hv_nmos 4 2 1 dum o1 vss vss}} {{MP1 sg13_hv_pmos 20 1 2 o1 sel tl tl}}}
        {col {} {{MP2 sg13_hv_pmos 20 1 2 dum dum tl tl}}}
        {slot dummy 3.0}
    }}
}

set pitch 0.63
set device_gap 0.5
set group_gap 2.4
set lead 1.0

proc pair_y {pair what {index 0}} {
    global pairs pitch
    set base [dict get $pairs $pair base]
    set count [dict get $pairs $pair tracks]
    switch $what {
        track { return [snapped [expr {$base + 1.7 + $index * $pitch}]] }
        pmos { return [snapped [expr {$base + 1.7 + ($count - 1) * $pitch + 2.6}]] }
    }
}

proc local_index {pair value} {
    global pairs
    set count [dict get $pairs $pair tracks]
    switch $value {
        top { return [expr {$count - 1}] }
        top-1 { return [expr {$count - 2}] }
        default { return $value }
    }
}

proc oxide {model} { return [expr {[string match *_lv_* $model] ? "lv" : "hv"}] }

# expand one column item into its NMOS and PMOS device lists
proc column_devices {pair item} {
    global kinds local_tracks
    set type [lindex $item 0]
    if {$type eq "col"} { return [lrange $item 1 2] }
    lassign $item type instance kind bound
    set definition [dict get $kinds $kind]
    set lists {}
    foreach side {n p} {
        set devices {}
        foreach device [dict get $definition $side] {
            lassign $device suffix model w l nf
            set nets {}
            foreach formal [lrange $device 5 8] {
                if {[dict exists $bound $formal]} {
                    lappend nets [dict get $bound $formal]
                } elseif {$formal in {vdd vss vddl}} {
                    lappend nets $formal
                } else {
                    lappend nets ${instance}_$formal
                    dict set local_tracks $pair ${instance}_$formal [local_index $pair [dict get $definition locals $formal]]
                }
            }
            lappend devices [list $instance.$side$suffix $model $w $l $nf {*}$nets]
        }
        lappend lists $devices
    }
    return $lists
}

proc row_width {devices} {
    global device_gap
    set width [expr {-$device_gap}]
    foreach device $devices {
        lassign $device name model w l nf
        lassign [dict get [device_cell $model $w $l $nf] bbox] x0 y0 x1 y1
        set width [expr {$width + $x1 - $x0 + $device_gap}]
    }
    return [expr {max($width, 0)}]
}

set placed {}
set instances {}
set groups {}
set slots {}
set resistors {}
set local_tracks {}
foreach segment $segments {
    lassign $segment pair x items
    set key ""
    foreach item $items {
        switch [lindex $item 0] {
            at {
                set to [lindex $item 1]
                if {$to < $x} { error "column at $to in the $pair pair is already taken (x = $x)" }
                set x $to
                continue
            }
            slot {
                lassign $item type name width
                dict set slots $name [list $pair [expr {$x + $width / 2.0}]]
                set x [expr {$x + $width + $device_gap}]
                continue
            }
            res {
                set x [expr {$x + ($key eq "" ? 0.5 : 1.5)}]
                lappend resistors [list $pair $x {*}[lrange $item 1 end]]
                set x [expr {$x + 2.6}]
                set key ""
                continue
            }
        }
        lassign [column_devices $pair $item] nmos pmos
        set this $key
        if {[llength $pmos]} {
            set this "[oxide [lindex $pmos 0 1]] [lindex $pmos 0 8]"
        } elseif {$key eq ""} {
            set this "[oxide [lindex $nmos 0 1]] vdd"
        }
        if {$this ne $key} {
            if {$key ne ""} { set x [expr {$x + $group_gap}] }
            lappend groups [list $pair $this $x $x]
            set key $this
            set x [expr {$x + $lead}]
        }
        set x [snapped $x]
        set width [expr {max([row_width $nmos], [row_width $pmos])}]
        set owner [expr {[lindex $item 0] eq "gate" ? [lindex $item 1] : ""}]
        if {$owner ne ""} { lappend instances [list $pair $owner [lindex $item 2] $x] }
        foreach side {n p} devices [list $nmos $pmos] {
            set at [expr {$x + ($width - [row_width $devices]) / 2.0}]
            foreach device $devices {
                lassign $device name model w l nf
                lassign [dict get [device_cell $model $w $l $nf] bbox] bx0 by0 bx1 by1
                lappend placed [list $pair $side [snapped [expr {$at - $bx0}]] $owner {*}$device]
                set at [expr {$at + $bx1 - $bx0 + $device_gap}]
            }
        }
        set x [expr {$x + $width}]
        lset groups end 3 $x
        set x [expr {$x + $device_gap}]
    }
}

# terminals

# NMOS contact stripes end at the pair's base and the channel starts 1.7 um
# above it. Fingers of one terminal are strapped on Metal3 beside the device
# and only the middle one goes on to the channel.
set risers {}
set straps {}
set cells {}
set attach {}
proc attach {pair net side x} {
    global attach
    dict lappend attach $pair [list $net $side $x]
}

foreach device $placed {
    lassign $device pair side ox owner name model w l nf drain gate source bulk
    set shapes [device_cell $model $w $l $nf]
    set base [dict get $pairs $pair base]
    if {$side eq "n"} {
        set ends [lmap stripe [dict get $shapes stripes] {lindex $stripe 2}]
        set oy [expr {$base - [tcl::mathfunc::max {*}$ends]}]
    } else {
        set ends [lmap stripe [dict get $shapes stripes] {lindex $stripe 1}]
        set oy [expr {[pair_y $pair pmos] - [tcl::mathfunc::min {*}$ends]}]
    }
    set terminals {drain {} source {} gate {}}
    set k 0
    foreach stripe [dict get $shapes stripes] {
        lassign $stripe sx sy0 sy1
        dict lappend terminals [expr {$k % 2 ? "source" : "drain"}] [list [expr {$ox + $sx}] [expr {$oy + $sy0}] [expr {$oy + $sy1}]]
        incr k
    }
    foreach pad [dict get $shapes gates] {
        lassign $pad gx gy
        dict lappend terminals gate [list [expr {$ox + $gx}] [expr {$oy + $gy}] [expr {$oy + $gy}]]
    }
    dict for {role list} $terminals {
        set net [set $role]
        set middle [expr {[llength $list] / 2}]
        set strapped [expr {[llength $list] > 1}]
        set index 0
        foreach terminal $list {
            lassign $terminal x y0 y1
            set goes [expr {$index == $middle}]
            lappend risers [list $pair $side $net $x $y0 $y1 $role $goes $strapped $owner]
            if {$goes} { attach $pair $net $side $x }
            incr index
        }
        if {$strapped} {
            lappend straps [list $pair $side $role [lindex $list 0 0] [lindex $list end 0] [lindex $list 0 1] $net $owner]
        }
    }
    lappend cells [list [dict get $shapes cell] $ox $oy [dict get $shapes bbox] $pair $side $owner]
}

# well and substrate ties sit in the lead of each group
foreach group $groups {
    lassign $group pair key x0 x1
    attach $pair vss n [expr {$x0 + 0.45}]
    attach $pair [lindex $key 1] p [expr {$x0 + 0.45}]
}
foreach resistor $resistors {
    lassign $resistor pair x name w l first second
    attach $pair $first n [expr {$x - 1.0}]
    attach $pair $second n [expr {$x + 1.0}]
}

# links

# A link is a Metal4 riser at an explicit x between one net's tracks in
# several pairs (or between the two tracks of one net in a pair), with Via3 at
# each. Links stand in columns that no device takes: at both sides of the
# cell, between the phase generator and the sampler, between the pump's pulse
# shifters and its switch logic, and in the slot beside its output switches.
set links {
    {vss -1.5 {low mid top}}
    {vdd -2.3 {low mid top}}
    {pmaw -3.1 {mid top}}
    {shaw -3.9 {mid top}}
    {pmbw -4.7 {mid top}}
    {shbw -5.5 {mid top}}
    {tr -6.3 {mid top}}
    {T 84.9 {low mid}}
    {Tb 85.7 {low mid}}
    {qm1b 86.5 {low mid}}
    {qm1 87.3 {low mid}}
    {qm0b 88.1 {low mid}}
    {qm0 88.9 {low mid}}
    {qp1b 89.7 {low mid}}
    {qp1 90.5 {low mid}}
    {qp0b 91.3 {low mid}}
    {qp0 92.1 {low mid}}
    {sbh 93.0 {mid top}}
    {sbhb 93.8 {mid top}}
    {pre 94.6 {mid top}}
    {preb 95.4 {mid top}}
    {plo 96.2 {mid top}}
    {plob 97.0 {mid top}}
    {pmid 97.8 {mid top}}
    {pmidb 98.6 {mid top}}
    {phi 99.4 {mid top}}
    {phib 100.2 {mid top}}
    {up_h 201.0 {low mid}}
    {dn_h 203.4 {low mid}}
    {gdn_o 215.5 {mid top}}
    {gdn_d 216.3 {mid top}}
    {gup_o 217.9 {mid top}}
    {gup_d 218.7 {mid top}}
    {xn 295.0 {low top}}
    {yn 295.8 {low top}}
    {xp 296.6 {low top}}
    {yp 297.4 {low top}}
}

# tracks

# Track index of each net in each pair's channel, from the NMOS side up, nets
# on one track left to right. The gates' own nets take the tracks that their
# kinds name. In the top pair the sampling capacitors' plates, out and vctrl
# have a track at each edge of the channel (n below, p above), with vss and
# vdd the next ones inward, so that their risers from either row are short and
# no phase line runs beside them. Jumpers at the sampler's axis join each pair.
# The tracks on either side of vctrl are left empty to halve its coupling.
# The pump's UP and DN nets never take neighbouring tracks, so that one
# pulse does not stretch the other.
set tracks {
    low {
        0 {t0_a t1_h t2_h t3_a n0b nab zn zu}
        1 {ref qm1b t0b_l ib}
        2 {vss}
        3 {lr_ab m0h t1b_l up_h pa}
        4 {lm1_ab ps1h t2b_l pbb pob zp}
        5 {m1 ps0h t3b_l xn}
        6 {lm0_ab ck qm1 upb_l dn_h yn}
        7 {m0 ckb qm0b dnb_l xp}
        8 {lps0_ab Tb qm0 t0 t1_a}
        9 {ps0 T qp1b t1 t2_a}
        10 {refh qp1 t2 t3_h}
        11 {m1h t3 yp}
        12 {vddl t0_h}
        13 {qp0b up}
        14 {qp0 dn}
        15 {vdd}
        16 {lps1_ab}
        17 {ps1}
    }
    mid {
        2 {vss}
        3 {tr qm0 qp0 cpoff_i gdn_o}
        4 {shbw n4 sbh pre cpoff_j gdn_d}
        5 {pmbw trb T qp1b phin hdn_o}
        6 {shaw n1 sbhb preb cpoff}
        7 {pmaw n3 sbhn hdn_d}
        8 {qm1 qp1 pmidn dnn}
        9 {n2 Tb qp0b dne}
        10 {qm0b plon dn_h}
        11 {qm1b cpoffb}
        12 {plo up_h}
        13 {plob upn}
        14 {pmid upe}
        15 {pmidb gup_o}
        16 {phi gup_d}
        17 {phib}
        18 {pren}
        19 {vdd}
    }
    top {
        0 {csa/n csb/n}
        1 {out/n}
        3 {vctrl/n}
        5 {vss}
        6 {pmaw shab sel}
        7 {sbhbc tl}
        8 {shaw pmab zd o1}
        9 {zs}
        10 {pmbw shbb dum}
        11 {gdn_o xn}
        12 {shbw pmbb xp}
        13 {cd yn}
        14 {pman pma cu yp}
        16 {shan sha gdn_d}
        18 {pmbn pmb}
        20 {shbn shb c1n}
        21 {gup_o}
        22 {tr pre}
        23 {sbhb gup_d}
        24 {sbh}
        25 {preb}
        26 {pin}
        27 {nwh}
        28 {plo}
        29 {plob}
        30 {pmid}
        31 {pmidb}
        32 {phi}
        33 {phib}
        34 {vlo vmid vhi}
        35 {vdd}
        37 {vctrl/p}
        39 {out/p}
        40 {csa/p csb/p}
    }
}

# The eight phase lines of the top pair take every other track, with a vss
# shield on each track between them and above the last, over their whole run.
# Neighbouring phase lines coupled 7 to 13 fF, unequally in the two paths, and
# put a 50 MHz spur on vctrl. Each shield is tied to vss beside the last
# driver and at the sampler's axis.
set shields {top {7 9 11 13 15 17 19 21} 4.0 193.5 92.2}

set track_of {}
dict for {pair table} $tracks {
    dict for {index nets} $table {
        foreach net $nets { dict set track_of $pair $net $index }
    }
}
dict for {pair table} $local_tracks {
    dict for {net index} $table { dict set track_of $pair $net $index }
}

# the track a terminal of this side goes to
proc track_key {pair net side} {
    global track_of
    if {[dict exists $track_of $pair $net/$side]} { return $net/$side }
    if {[dict exists $track_of $pair $net]} { return $net }
    error "no track for $net ($side) in the $pair pair"
}

proc track_y {pair net {side n}} {
    global track_of
    return [pair_y $pair track [dict get $track_of $pair [track_key $pair $net $side]]]
}

# jumpers at the sampler's axis, beside the plates' risers
set axis [lindex [dict get $slots axis] 1]
foreach {net offset} {out 1.6 vctrl 2.4} {
    foreach side {-1 1} {
        lappend links [list $net [expr {$axis + $side * $offset}] {top/n top/p}]
    }
}

foreach link $links {
    lassign $link net x ends
    foreach end $ends {
        lassign [split $end /] pair side
        attach $pair $net [expr {$side eq "" ? "n" : $side}] $x
    }
}

# The capacitors' risers come down through slots in the top PMOS row: CsA's
# and CsB's beside the axis to both tracks of their plates, the Metal5 sheet's
# at the axis, and the pump's dummy's to the right of its slot.
# vctrl's tracks run out past CsA's columns as far as they run past CsB's on
# the way to the pump, so that the phase risers of both paths cross them
# alike. Path B's risers alone crossed them, and the share lines' kick into
# vctrl differed by 0.033 fF between the paths.
foreach device $placed {
    lassign $device pair side ox owner name model w l nf
    if {$name eq "MPDPBout"} {
        set outer [expr {$ox + [lindex [dict get [device_cell $model $w $l $nf] bbox] 2]}]
    }
}
set reach [expr {2 * $axis - $outer}]
attach top vctrl n $reach
attach top vctrl p $reach
set dummy [lindex [dict get $slots dummy] 1]
foreach side {n p} {
    attach top csa $side [expr {$axis - 0.8}]
    attach top csb $side [expr {$axis + 0.8}]
}
attach top vss n $axis
attach top dum n [expr {$dummy - 0.8}]
attach top vss n $dummy

set spans {}
dict for {pair list} $attach {
    foreach entry $list {
        lassign $entry net side x
        set key [track_key $pair $net $side]
        if {[dict exists $spans $pair $key]} {
            lassign [dict get $spans $pair $key] x0 x1
            dict set spans $pair $key [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
        } else {
            dict set spans $pair $key [list $x $x]
        }
    }
}
dict for {pair table} $track_of {
    dict for {key index} $table {
        if {![dict exists $spans $pair $key]} { error "track $key in the $pair pair joins nothing" }
    }
}

# drawing

proc is_local {pair net} {
    global local_tracks
    return [dict exists $local_tracks $pair $net]
}

# risers: NMOS up on Metal2, PMOS down on Metal4, each finger's to its strap
# and the middle one's on to its track
set nmos_strap {drain 0.35 source 0.8 gate 1.25}
set pmos_stack {drain 0.6 source 1.5}
proc draw_riser {riser dx} {
    global pairs nmos_strap pmos_stack
    lassign $riser pair side net x y0 y1 role goes strapped
    set x [expr {$x + $dx}]
    set ty [track_y $pair $net $side]
    set base [dict get $pairs $pair base]
    set pmos_bottom [pair_y $pair pmos]
    if {$side eq "n"} {
        set strap [expr {$base + [dict get $nmos_strap $role]}]
        set top [expr {$goes ? $ty : $strap}]
        vertical metal2 $x [expr {($y0 + $y1) / 2}] $top
        if {$strapped} { via_stack $x $strap via2 }
        if {$goes} { via_stack $x $ty via2 }
        if {$role ne "gate" && $y1 - $y0 < 0.5} {
            paint_box metal1 [expr {$x - 0.15}] [expr {($y0 + $y1) / 2}] [expr {$x + 0.15}] [expr {($y0 + $y1) / 2 + 0.45}]
        }
        return
    }
    # Metal2 and Metal3 pads of unstrapped stacks are drawn long enough for the minimum area
    if {$role ne "gate"} {
        set stack [expr {$pmos_bottom - [dict get $pmos_stack $role]}]
        vertical metal2 $x $stack [expr {($y0 + $y1) / 2}]
        if {!$strapped} { vertical metal3 $x [expr {$stack - 0.45}] $stack }
        if {$y1 - $y0 < 0.5} {
            paint_box metal1 [expr {$x - 0.15}] [expr {($y0 + $y1) / 2 - 0.45}] [expr {$x + 0.15}] [expr {($y0 + $y1) / 2}]
        }
    } else {
        set stack $y0
        vertical metal2 $x $stack [expr {$stack + 0.45}]
        vertical metal3 $x $stack [expr {$stack + 0.45}]
    }
    via_stack $x $stack via2
    if {$goes} {
        via_stack $x $stack via3
        vertical metal4 $x $ty $stack
        via_stack $x $ty via3
    }
}

proc draw_strap {strap dx} {
    global pairs nmos_strap pmos_stack
    lassign $strap pair side role x0 x1 y
    if {$side eq "n"} {
        set y [expr {[dict get $pairs $pair base] + [dict get $nmos_strap $role]}]
    } elseif {$role eq "gate"} {
        set y [expr {$y + 0.3}]
    } else {
        set y [expr {[pair_y $pair pmos] - [dict get $pmos_stack $role]}]
    }
    paint_box metal3 [expr {$x0 + $dx - 0.15}] [expr {$y - 0.1}] [expr {$x1 + $dx + 0.15}] [expr {$y + 0.1}]
}

# tracks, no shorter than 0.6 um
proc draw_track {pair key dx} {
    global spans track_of
    lassign [dict get $spans $pair $key] x0 x1
    set x1 [expr {max($x1, $x0 + 0.6)}]
    set ty [pair_y $pair track [dict get $track_of $pair $key]]
    paint_box metal3 [expr {$x0 + $dx - 0.15}] [expr {$ty - 0.1}] [expr {$x1 + $dx + 0.15}] [expr {$ty + 0.1}]
}

proc place {cell x y} {
    box [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    getcell $cell child 0 0
}

foreach entry $cells {
    lassign $entry cell ox oy bbox pair side owner
    lassign $bbox x0 y0 x1 y1
    dict lappend extent $pair/$side [list [expr {$ox + $x0}] [expr {$oy + $y0}] [expr {$ox + $x1}] [expr {$oy + $y1}]]
}

# Each kind of gate is drawn once in each pair, as a subcell with its devices,
# its own nets' risers, straps and tracks, from its first instance there.
set drawn {}
foreach instance $instances {
    lassign $instance pair name kind gx
    set subcell ${kind}_$pair
    if {$subcell ni $drawn} {
        lappend drawn $subcell
        load $subcell
        snap internal
        foreach entry $cells {
            lassign $entry cell ox oy bbox cell_pair side owner
            if {$owner eq $name} { place $cell [expr {$ox - $gx}] $oy }
        }
        foreach riser $risers {
            if {[lindex $riser 9] eq $name && [is_local $pair [lindex $riser 2]]} { draw_riser $riser -$gx }
        }
        foreach strap $straps {
            if {[lindex $strap 7] eq $name && [is_local $pair [lindex $strap 6]]} { draw_strap $strap -$gx }
        }
        dict for {net index} [dict get $local_tracks $pair] {
            if {[string match ${name}_* $net]} { draw_track $pair $net -$gx }
        }
    }
}

load cp_sampler
snap internal
foreach instance $instances {
    lassign $instance pair name kind gx
    place ${kind}_$pair $gx 0
}
foreach entry $cells {
    lassign $entry cell ox oy bbox pair side owner
    if {$owner eq ""} { place $cell $ox $oy }
}
foreach riser $risers {
    if {![is_local [lindex $riser 0] [lindex $riser 2]]} { draw_riser $riser 0 }
}
foreach strap $straps {
    if {![is_local [lindex $strap 0] [lindex $strap 6]]} { draw_strap $strap 0 }
}
dict for {pair table} $spans {
    dict for {key span} $table {
        if {![is_local $pair $key]} { draw_track $pair $key 0 }
    }
}

# shields
lassign $shields pair indices x0 x1 tie
set ys [list [track_y $pair vss]]
foreach index $indices {
    set ty [pair_y $pair track $index]
    paint_box metal3 [expr {$x0 - 0.15}] [expr {$ty - 0.1}] [expr {$x1 + 0.15}] [expr {$ty + 0.1}]
    via_stack $tie $ty via3
    via_stack $axis $ty via3
    lappend ys $ty
}
via_stack $tie [track_y $pair vss] via3
vertical metal4 $tie [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]

# ports, labelled at the left end of the first track of their net
set ports {vdd vddl vss ib up dn t0 t1 t2 t3 ref m1 m0 ps1 ps0 vlo vmid vhi vctrl c1n}
foreach port $ports {
    set done 0
    foreach pair {low mid top} {
        foreach key [list $port $port/n] {
            if {!$done && [dict exists $spans $pair $key]} {
                set x [lindex [dict get $spans $pair $key] 0]
                set ty [pair_y $pair track [dict get $track_of $pair $key]]
                box [snapped $x]um [snapped $ty]um [snapped $x]um [snapped $ty]um
                label $port c metal3
                port make
                set done 1
            }
        }
    }
    if {!$done} { error "port $port has no track" }
}

# links
foreach link $links {
    lassign $link net x ends
    set ys {}
    foreach end $ends {
        lassign [split $end /] pair side
        set ty [track_y $pair $net [expr {$side eq "" ? "n" : $side}]]
        via_stack $x $ty via3
        lappend ys $ty
    }
    vertical metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# wells, taps and their ties, per group of each pair
proc edge {pair side which} {
    global extent
    set values [lmap b [dict get $extent $pair/$side] {lindex $b [expr {$which eq "low" ? 1 : 3}]}]
    return [expr {$which eq "low" ? [tcl::mathfunc::min {*}$values] : [tcl::mathfunc::max {*}$values]}]
}

foreach group $groups {
    lassign $group pair key x0 x1
    lassign $key ox net
    set thin [expr {$ox eq "lv"}]
    set tie [expr {$x0 + 0.45}]
    set nmos_rail [expr {[edge $pair n low] - 0.9}]
    set guard_y [expr {[dict get $pairs $pair base] + 1.0}]
    set pmos_rail [expr {[edge $pair p high] + 0.6}]
    set pmos_bottom [pair_y $pair pmos]

    set diffusion [expr {$thin ? "psd" : "hvpsd"}]
    set contact [expr {$thin ? "psc" : "hvpsc"}]
    tap_strip [expr {$x0 + 0.9}] $x1 $nmos_rail $diffusion $contact
    horizontal metal1 [expr {$x0 + 0.2}] $x1 $nmos_rail
    via_stack $tie $nmos_rail via1
    horizontal metal2 [expr {$tie - 0.25}] [expr {$tie + 0.25}] $nmos_rail
    # A second tap over the devices guards the channel side and joins the
    # thick oxide of narrow devices to their neighbours'.
    tap_strip [expr {$x0 + 0.9}] $x1 $guard_y $diffusion $contact
    horizontal metal1 [expr {$x0 + 0.2}] $x1 $guard_y
    via_stack $tie $guard_y via1
    vertical metal2 $tie $nmos_rail [track_y $pair vss]
    via_stack $tie [track_y $pair vss] via2

    set diffusion [expr {$thin ? "nsd" : "hvnsd"}]
    set contact [expr {$thin ? "nsc" : "hvnsc"}]
    paint_box nwell $x0 [expr {$pmos_bottom - 0.75}] $x1 [expr {$pmos_rail + 1.0}]
    tap_strip [expr {$x0 + 0.9}] [expr {$x1 - 0.8}] $pmos_rail $diffusion $contact
    horizontal metal1 [expr {$x0 + 0.2}] [expr {$x1 - 0.6}] $pmos_rail
    via_stack $tie $pmos_rail {via1 via2 via3}
    horizontal metal2 [expr {$tie - 0.25}] [expr {$tie + 0.25}] $pmos_rail
    horizontal metal3 [expr {$tie - 0.25}] [expr {$tie + 0.25}] $pmos_rail
    vertical metal4 $tie [track_y $pair $net p] $pmos_rail
    via_stack $tie [track_y $pair $net p] via3
}

# The pump's rppd stand across the low pair beside its bias devices, each end
# taken on Metal2 to its track 1 um to the side.
foreach resistor $resistors {
    lassign $resistor pair rx name w l first second
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l guard 0 bar 0]
    set ends [expr {$l / 2.0 + 0.28}]
    set ry [expr {[dict get $pairs $pair base] + 6.0}]
    load cp_sampler
    box [snapped $rx]um [snapped $ry]um [snapped $rx]um [snapped $ry]um
    getcell $cell child 0 0
    foreach net [list $first $second] side {-1 1} {
        set end [expr {$ry - $side * $ends}]
        set x [expr {$rx + $side * 1.0}]
        horizontal metal2 [expr {min($rx, $x) - 0.1}] [expr {max($rx, $x) + 0.1}] $end
        vertical metal2 $x $end [track_y $pair $net]
        via_stack $x [track_y $pair $net] via2
    }
}

# capacitors over the top pair: the top plate leaves on TopMetal1 to a via
# stack beside the plate, the bottom plate on a Metal5 tab; both come down on
# Metal4
set cap_base [expr {[edge top p high] + 0.6 + 1.6}]
set plate_bottom [expr {$cap_base + 2.2}]

set center $dummy
set side -1
set cell [magic::gencell_makecell sg13g2::cap_cmim w 26 l 26]
set cx [expr {$center + $side * (0.9 + 13.0 + 0.6)}]
set cy [expr {$plate_bottom + 13.6}]
load cp_sampler
box [snapped $cx]um [snapped $cy]um [snapped $cx]um [snapped $cy]um
getcell $cell child 0 0
set tab [expr {$center + $side * 3.0}]
set riser [expr {$center + $side * 0.8}]
paint_box metal6 [expr {$tab - 1.0}] [expr {$cap_base - 0.65}] [expr {$tab + 1.0}] $cy
paint_box metal5 [expr {$tab - 0.65}] [expr {$cap_base - 0.65}] [expr {$tab + 0.65}] [expr {$cap_base + 0.65}]
paint_box via5 [expr {$tab - 0.31}] [expr {$cap_base - 0.31}] [expr {$tab + 0.31}] [expr {$cap_base + 0.31}]
via_stack $tab $cap_base via4
horizontal metal4 [expr {min($tab, $riser) - 0.1}] [expr {max($tab, $riser) + 0.1}] $cap_base
vertical metal4 $riser [track_y top dum] $cap_base
via_stack $riser [track_y top dum] via3
set foot [expr {$center + $side * 1.5}]
set drop [expr {$cap_base + 1.2}]
paint_box metal5 [expr {$foot - 0.4}] [expr {$drop - 0.3}] [expr {$foot + 0.4}] [expr {$plate_bottom + 0.1}]
via_stack $foot $drop via4
horizontal metal4 [expr {min($foot, $center) - 0.1}] [expr {max($foot, $center) + 0.1}] $drop
vertical metal4 $center [track_y top vss] $drop
via_stack $center [track_y top vss] via3

# CsA and CsB in halves, A B B A on one Metal5 sheet (vss). CsB's halves are
# joined on TopMetal1 and CsA's outer halves on TopMetal2 over them.
set center $axis
set half_w [expr {10 / 2.0 + 0.6}]
set half_l [expr {20 / 2.0 + 0.6}]
set cell [magic::gencell_makecell sg13g2::cap_cmim w 10 l 20]
set step [expr {2 * $half_w + 1.0}]
set cy [expr {$plate_bottom + $half_l}]
load cp_sampler
foreach k {0 1 2 3} {
    set ux [expr {$center + ($k - 1.5) * $step}]
    box [snapped $ux]um [snapped $cy]um [snapped $ux]um [snapped $cy]um
    getcell $cell child 0 0
}
set outer [expr {1.5 * $step}]
paint_box metal5 [expr {$center - $outer - $half_w}] $plate_bottom [expr {$center + $outer + $half_w}] [expr {$plate_bottom + 2 * $half_l}]
paint_box metal6 [expr {$center - 0.5 * $step}] [expr {$cy - 3.0}] [expr {$center + 0.5 * $step}] [expr {$cy + 3.0}]

set ax [expr {$center - $outer}]
set bx [expr {$center + 3.0}]
set join [expr {$cap_base + 1.6}]
foreach x [list $ax [expr {$center + $outer}]] {
    paint_box metal6 [expr {$x - 1.0}] [expr {$cap_base - 0.65}] [expr {$x + 1.0}] $cy
    paint_box via6 [expr {$x - 0.95}] [expr {$join - 0.95}] [expr {$x + 0.95}] [expr {$join + 0.95}]
}
paint_box metal7 [expr {$ax - 1.0}] [expr {$join - 1.0}] [expr {$center + $outer + 1.0}] [expr {$join + 1.0}]
paint_box metal6 [expr {$bx - 1.0}] [expr {$cap_base - 0.65}] [expr {$bx + 1.0}] $cy

# CsB's halves also rise to a TopMetal2 bar, above the sheet as CsA's is below
# it, only so that both plates see the same wire: without it CsA carried
# 3.2 fF more, nearly all of it to vss.
set sheet_top [expr {$plate_bottom + 2 * $half_l}]
set mirror [expr {$sheet_top + $plate_bottom - $join}]
foreach x [list [expr {$center - 0.5 * $step}] [expr {$center + 0.5 * $step}]] {
    paint_box metal6 [expr {$x - 1.0}] $cy [expr {$x + 1.0}] [expr {$sheet_top + $plate_bottom - $cap_base + 0.65}]
    paint_box via6 [expr {$x - 0.95}] [expr {$mirror - 0.95}] [expr {$x + 0.95}] [expr {$mirror + 0.95}]
}
paint_box metal7 [expr {$ax - 1.0}] [expr {$mirror - 1.0}] [expr {$center + $outer + 1.0}] [expr {$mirror + 1.0}]
foreach {x riser net} [list $ax [expr {$center - 0.8}] csa $bx [expr {$center + 0.8}] csb] {
    paint_box metal5 [expr {$x - 0.65}] [expr {$cap_base - 0.65}] [expr {$x + 0.65}] [expr {$cap_base + 0.65}]
    paint_box via5 [expr {$x - 0.31}] [expr {$cap_base - 0.31}] [expr {$x + 0.31}] [expr {$cap_base + 0.31}]
    via_stack $x $cap_base via4
    horizontal metal4 [expr {min($x, $riser) - 0.1}] [expr {max($x, $riser) + 0.1}] $cap_base
    vertical metal4 $riser [track_y top $net n] $cap_base
    via_stack $riser [track_y top $net p] via3
    via_stack $riser [track_y top $net n] via3
}

# csb's Metal4 runs out as far as csa's, so that both plates see the same wire
horizontal metal4 $bx [expr {$center + $outer + 0.1}] $cap_base
set drop [expr {$cap_base + 1.2}]
paint_box metal5 [expr {$center - 0.4}] [expr {$drop - 0.3}] [expr {$center + 0.4}] [expr {$plate_bottom + 0.1}]
via_stack $center $drop via4
vertical metal4 $center [track_y top vss] $drop
via_stack $center [track_y top vss] via3

gds write cp_sampler.gds
quit -noprompt
