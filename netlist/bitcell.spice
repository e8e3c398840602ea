* ----------------------------------------------------------------------------
* bitcell.spice    6T SRAM bitcell
* ----------------------------------------------------------------------------

.subckt bitcell BL BLB WL Q QB VDDA VSS

* access
XPG0 BL  WL Q  VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p  pd=0.98u as=0.0285p ps=0.53u $ minimum, sets read current
XPG1 BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p  pd=0.98u as=0.0285p ps=0.53u $ minimum, sets read current

* pull-down
XPD0 Q  QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.057p  pd=0.68u as=0.102p  ps=1.28u $ cell ratio 2
XPD1 QB Q  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.057p  pd=0.68u as=0.102p  ps=1.28u $ cell ratio 2

* pull-up
XPU0 Q  QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.26u $ long channel, pull-up ratio 0.5
XPU1 QB Q  VDDA VDDA sg13_lv_pmos w=0.15u l=0.26u $ long channel, pull-up ratio 0.5

.ends bitcell
