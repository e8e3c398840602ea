figmar read static noise margin testbench
* ----------------------------------------------------------------------------
* rsnm.sp    read static noise margin of the bitcell
* ----------------------------------------------------------------------------

.csparam vmax = {vdd}

* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------

Vdd   vdd    0 {vdd}
Vpre  pre_in 0 0
Vwl   wl_in  0 0

* precharge held on
Xpre_buf  preb pre_in vdd 0 sg13g2_buf_1
Xpre      bl blb preb vdd precharge

* wordline held high
Xwl_buf   wlb wl_in vdd 0 sg13g2_buf_1
Xwl       wlb wl vdd 0 wldrv

* wire loads
Cwl   wl  0 9.6f
Cbl   bl  0 8f
Cblb  blb 0 8f

* ----------------------------------------------------------------------------
* Cell under test
* ----------------------------------------------------------------------------

Xcell bl blb wl q qb vdd 0 bitcell

* forcing sources
* Each node has its own source behind a resistor, and the idle one is opened
* by raising its resistor, so that both curves come from the one mismatch draw.
Vforce_q   force_q  0 0
Vforce_qb  force_qb 0 0
Rforce_q   force_q  q  1m
Rforce_qb  force_qb qb 1T

.save v(q) v(qb)

* ----------------------------------------------------------------------------
* Butterfly
* ----------------------------------------------------------------------------

.control
let step = vmax / 1000

* Q forced
dc Vforce_q 0 $&vmax $&step
wrdata rsnm_force_q.txt v(q) v(qb)

* QB forced
alter Rforce_q  resistance = 1T
alter Rforce_qb resistance = 1m
dc Vforce_qb 0 $&vmax $&step
wrdata rsnm_force_qb.txt v(q) v(qb)
.endc

.end
