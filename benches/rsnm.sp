figmar read static noise margin testbench
* ----------------------------------------------------------------------------
* rsnm.sp    read static noise margin of the bitcell
* ----------------------------------------------------------------------------

.csparam vmax = {vdd}

* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------

Vdd   vdd    0 {vdd}
Vpre  pre_in 0 {vdd}
Vwl   wl_in  0 0

* bitlines at VDD
* The sweep is a DC picture of the cell at the wordline's rise, when both
* bitlines still sit at their precharged level. Held through the precharge
* devices alone, the read current would pull BL down to about 0.86 V at ff,
* 1.08 V, 100 C and overstate the margin, so the precharge stays in place as
* load but is switched off and the bitlines are held at VDD.
Vbl   bl     0 {vdd}
Vblb  blb    0 {vdd}
Xpre_buf  preb pre_in vdd 0 sg13g2_buf_1
Xpre      bl blb preb vdd precharge

* wordline held high
Xwl_buf   wlb wl_in vdd 0 sg13g2_buf_1
Xwl       wlb wl vdd 0 wldrv

* wire load
Cwl   wl  0 9.6f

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

* A sweep step of VDD/1000 at the project's reltol=1e-4. Against a
* reference with a step of VDD/10000 and reltol=1e-6 (10 draws at ss), every
* margin moved by at most 0.01 mV.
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
