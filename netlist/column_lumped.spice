* ----------------------------------------------------------------------------
* column_lumped.spice    one cell under test beside fifteen lumped cells
* ----------------------------------------------------------------------------

.subckt column_lumped BL BLB WL WLX VDDA VSS

* cell under evaluation
Xcell BL BLB WL q qb VDDA VSS bitcell

* lumped cell
* Every width, junction area and perimeter is exactly 15 times that of
* bitcell.spice, and must follow it when the bitcell is resized. The pull-up
* junctions are written out at 15 times the kit's own default for the cell,
* because the default perimeter of one wide device would be too short. Width is
* scaled in place of m=15 because m copies share one mismatch draw, while a
* 15 times wider device draws the mismatch of 15 summed cells.
XPG0X BL  WLX qx  VSS sg13_lv_nmos w=2.25u l=0.13u ad=0.765p pd=14.7u as=0.4275p ps=7.95u $ 15 access devices
XPG1X BLB WLX qbx VSS sg13_lv_nmos w=2.25u l=0.13u ad=0.765p pd=14.7u as=0.4275p ps=7.95u $ 15 access devices
XPD0X qx  qbx VSS VSS sg13_lv_nmos w=4.50u l=0.13u ad=0.855p pd=10.2u as=1.53p   ps=19.2u $ 15 pull-downs
XPD1X qbx qx  VSS VSS sg13_lv_nmos w=4.50u l=0.13u ad=0.855p pd=10.2u as=1.53p   ps=19.2u $ 15 pull-downs
XPU0X qx  qbx VDDA VDDA sg13_lv_pmos w=2.25u l=0.26u ad=0.765p  pd=14.7u as=0.765p  ps=14.7u $ 15 pull-ups
XPU1X qbx qx  VDDA VDDA sg13_lv_pmos w=2.25u l=0.26u ad=0.765p  pd=14.7u as=0.765p  ps=14.7u $ 15 pull-ups

* bitline wire, 40 um
CWBL  BL  VSS 8.00f
CWBLB BLB VSS 8.00f

.ends column_lumped
