* ----------------------------------------------------------------------------
* bitcell.spice    6T SRAM bitcell
* ----------------------------------------------------------------------------

.subckt bitcell BL BLB WL Q QB VDDA VSS

* Junctions are those of a cell inside the drawn array (signoff extract of
* the slice, row 5), where the bitline, ground and VDDA contacts are shared
* with the mirrored neighbour and each storage node is one strip of the
* access and pull-down devices.

* access
XPG0 BL  WL Q  VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.075p  ps=0.96u $ minimum, sets read current
XPG1 BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0555p pd=0.74u as=0.075p  ps=0.96u $ minimum, sets read current

* pull-down
XPD0 Q  QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.075p  pd=0.96u as=0.066p  ps=0.74u $ cell ratio 2
XPD1 QB Q  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.075p  pd=0.96u as=0.066p  ps=0.74u $ cell ratio 2

* pull-up
XPU0 Q  QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.26u ad=0.1005p pd=1.34u as=0.0555p ps=0.74u $ long channel, pull-up ratio 0.5
XPU1 QB Q  VDDA VDDA sg13_lv_pmos w=0.15u l=0.26u ad=0.1005p pd=1.34u as=0.0555p ps=0.74u $ long channel, pull-up ratio 0.5

.ends bitcell
