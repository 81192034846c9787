* sampler switch resistance: path A closed on both sides (pma and sha, as in transparent mode), so
* out reaches vctrl through two equal gates in series; 10 mV across, out swept over 0.6-2.7 V (the
* pump's range). One gate's resistance is half the path's. Controls at {vdd} and 0 as nonoverlap
* drives them; preset gates open.
Vdd vdd 0 {vdd}
Von on 0 {vdd}
Vs out 0 1.65
Vt vctrl out 10m
Xs vdd 0 out vctrl c1n vlo vmid vhi on 0 0 on on 0 0 on 0 on 0 on 0 on 0 on 0 on sampler
Vc1 c1n 0 1.65
Vlo vlo 0 1.25
Vmid vmid 0 1.65
Vhi vhi 0 2.05
.control
set num_threads=1
dc Vs 0.6 2.7 0.05
let r_gate_kohm = 10m / abs(i(Vt)) / 2 / 1k
meas dc r_max max r_gate_kohm
meas dc r_min min r_gate_kohm
.endc
.end
