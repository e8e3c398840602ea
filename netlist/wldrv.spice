* ----------------------------------------------------------------------------
* wldrv.spice    wordline driver
* ----------------------------------------------------------------------------

.subckt wldrv WLB WL VDD VSS
XN WL WLB VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2 $ fast fall at SAE, holds idle rows low
XP WL WLB VDD VDD sg13_lv_pmos w=3.00u l=0.13u ng=2 $ 32 access gates and 9.6 fF wire
.ends wldrv
