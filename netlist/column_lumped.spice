* ----------------------------------------------------------------------------
* column_lumped.spice    one cell under test beside fifteen lumped cells
* ----------------------------------------------------------------------------

.subckt column_lumped BL BLB WL WLX VDDA VSS

* cell under evaluation
Xcell BL BLB WL q qb VDDA VSS bitcell

* lumped cell
* Each device has 15 fingers of the cell's own width (w is the total width in
* the kit's model card), so the width-dependent model terms and the mismatch
* area are those of 15 cells. One 15 times wider finger leaks 0.61 of 15 cells
* at ff, 100 C. Fingers are used rather than m=15, because m copies share one
* mismatch draw.
* The junctions are given as 15 times those of bitcell.spice, because the
* kit's ng=15 default merges the diffusion between fingers, which 15 separate
* cells do not. They must follow the bitcell when it is resized. The access
* drains are the exception: the cell under evaluation is the drawn lone
* cell, whose bitline contact is not shared (0.1005 pm2 and 1.34 um against
* 0.0555 pm2 and 0.74 um in the array), so the lumped drains carry 16 array
* drains less that cell's, and the bitline's junction leakage and
* capacitance total those of the drawn column.
XPG0X BL   WLX qx   VSS  sg13_lv_nmos w=2.25u l=0.13u ng=15 ad=0.7875p pd=10.5u as=1.125p  ps=14.4u $ 15 access devices
XPG1X BLB  WLX qbx  VSS  sg13_lv_nmos w=2.25u l=0.13u ng=15 ad=0.7875p pd=10.5u as=1.125p  ps=14.4u $ 15 access devices
XPD0X qx   qbx VSS  VSS  sg13_lv_nmos w=4.50u l=0.13u ng=15 ad=1.125p  pd=14.4u as=0.99p   ps=11.1u $ 15 pull-downs
XPD1X qbx  qx  VSS  VSS  sg13_lv_nmos w=4.50u l=0.13u ng=15 ad=1.125p  pd=14.4u as=0.99p   ps=11.1u $ 15 pull-downs
XPU0X qx   qbx VDDA VDDA sg13_lv_pmos w=2.25u l=0.26u ng=15 ad=1.5075p pd=20.1u as=0.8325p ps=11.1u $ 15 pull-ups
XPU1X qbx  qx  VDDA VDDA sg13_lv_pmos w=2.25u l=0.26u ng=15 ad=1.5075p pd=20.1u as=0.8325p ps=11.1u $ 15 pull-ups

* access fringe
* The kit divides the outer fringe capacitance (cfrw) by ng, so a 15-finger
* device carries the gate-to-drain fringe of one cell only, and the bitline
* would miss 0.392 fF of the cells' 2.19 fF. The other 14 cells' share is
* added from each bitline to the lumped wordline. The model term is linear
* and the same at every corner, and it scales with the access width. The
* storage nodes keep the shortfall, because the lumped cell is never
* accessed.
CFBL  BL  WLX 0.392f
CFBLB BLB WLX 0.392f

* bitline wire
* The mean of bl0, blb0, bl1 and blb1 in the extraction of the drawn slice
* (signoff extract of signoff/slice.toml: 9.61, 9.77, 9.87 and 9.57 fF), less
* the 0.56 fF that the drawn cell under evaluation carries on its own
* bitline.
CWBL  BL  VSS 9.15f
CWBLB BLB VSS 9.15f

.ends column_lumped
