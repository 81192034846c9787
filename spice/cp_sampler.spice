* cp_sampler: the charge pump, the two-path sampler and its phase generator; the one drawn cell.
* Ports as in "euclase-fabric: blocks, ports and levels", Levels. The loop filter (lpf) sits outside,
* on vctrl and c1n. Technique: the two-path sampled loop filter (Liang, Chen and Liu,
* "Spur-Suppression Techniques for Frequency Synthesizers", IEEE TCAS-II, Aug. 2007, section II.B).
* No model or netlist file is included here: the runner includes the cells.
.subckt cp_sampler vdd vddl vss ib up dn t0 t1 t2 t3 ref m1 m0 ps1 ps0 vlo vmid vhi vctrl c1n
* pump: current onto out at the rising reference edge; its buffer holds the steering dummy at out,
* or with sbh drives out from vctrl (standby). cpoff steers the whole current to the dummy.
xcp vdd vddl vss ib up dn t0 t1 t2 t3 cpoff sbh vctrl out cp
* phases: the path toggle taken at ref's falling edge, where the logic also sets the mode and preset
* select; break before make
xnov vdd vddl vss ref m1 m0 ps1 ps0 pma pmab pmb pmbb sha shab shb shbb pre preb plo plob
+ pmid pmidb phi phib cpoff sbh sbhb nonoverlap
* sampler: CsA and CsB swap between out (pump) and vctrl (share) at each falling edge; preset gates
xsamp vdd vss out vctrl c1n vlo vmid vhi pma pmab pmb pmbb sha shab shb shbb pre preb plo plob
+ pmid pmidb phi phib sbh sbhb sampler
.ends cp_sampler
