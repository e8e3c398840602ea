figmar bitline write margin testbench
* ----------------------------------------------------------------------------
* wm.sp    bitline write margin of the bitcell
* ----------------------------------------------------------------------------

.param ramp = 200n

* ----------------------------------------------------------------------------
* Supply and wordline
* ----------------------------------------------------------------------------

Vdd   vdd   0 {vdd}
Vwl   wl_in 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)

Xwl_buf  wlb wl_in vdd 0 sg13g2_buf_1
Xwl      wlb wl vdd 0 wldrv

* wire loads
Cwl   wl  0 9.6f
Cbl   bl  0 8f
Cblb  blb 0 8f

* ----------------------------------------------------------------------------
* Cell under test
* ----------------------------------------------------------------------------

Xcell bl blb wl q qb vdd 0 bitcell
.ic v(q)={vdd} v(qb)=0

* bitline sweeps
* BL falls first and writes the cell to Q low. BLB then falls with BL back at
* VDD and writes it back, so that both sides come from the one mismatch draw.
Vbl   bl  0 PWL(0 {vdd} 5n {vdd} {5n + ramp} 0 {10n + ramp} 0 {12n + ramp} {vdd})
Vblb  blb 0 PWL(0 {vdd} {20n + ramp} {vdd} {20n + 2 * ramp} 0)

.save v(q) v(qb) v(bl) v(blb)

* ----------------------------------------------------------------------------
* Flip points
* ----------------------------------------------------------------------------

* Gear integration at the project's reltol=1e-4 with a 100 ps step cap.
* Against a reference with reltol=1e-5 and a 10 ps cap (10 draws at ss),
* every flip point moved by at most 0.14 mV.
.option method=gear
.tran 10p {25n + 2 * ramp} 0 100p

.control
run
meas tran wm_q1_v find v(bl)  when v(q)=v(qb) fall=1
meas tran wm_q0_v find v(blb) when v(q)=v(qb) rise=1
let wm_q1_mv = 1e3 * wm_q1_v
let wm_q0_mv = 1e3 * wm_q0_v
let wm_mv    = wm_q1_mv
if wm_q0_mv < wm_q1_mv
  let wm_mv = wm_q0_mv
end
print wm_q1_mv wm_q0_mv wm_mv
.endc

.end
