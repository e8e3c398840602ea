* ----------------------------------------------------------------------------
* senseamp.spice    latch sense amplifier with NMOS tail
* ----------------------------------------------------------------------------

.subckt senseamp SBL SBLB SAE PREB SO SOB VDD VSS

* cross-coupled latch on the mux outputs
XNL  SBL  SBLB tail VSS sg13_lv_nmos w=1.60u l=0.15u ng=2 $ 0.24 um2 input pair for the offset
XNLB SBLB SBL  tail VSS sg13_lv_nmos w=1.60u l=0.15u ng=2 $ 0.24 um2 input pair for the offset
XPL  SBL  SBLB VDD  VDD sg13_lv_pmos w=0.60u l=0.15u $ restores the high side, small share of offset
XPLB SBLB SBL  VDD  VDD sg13_lv_pmos w=0.60u l=0.15u $ restores the high side, small share of offset

* tail
XNT tail SAE VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=2 $ fires the latch, regenerates within 0.1 ns at ss

* precharge, low phase only
* Both precharge devices pass the header on SAE, so the reset waits for SAE
* to fall and never fights the latched state, whichever of PREB and SAE
* falls first. No equaliser: a PREB-gated device across the nodes would fight
* the latch too, and an asymmetric stack couples an offset into them.
XPSH  prail SAE  VDD   VDD sg13_lv_pmos w=0.80u l=0.13u $ header, feeds both precharge devices
XPPR  SBL   PREB prail VDD sg13_lv_pmos w=0.40u l=0.13u $ resets a full-swing latch inside the low phase
XPPRB SBLB  PREB prail VDD sg13_lv_pmos w=0.40u l=0.13u $ resets a full-swing latch inside the low phase

* outputs, SO high when SBL above SBLB
* The first inverter switches below mid-rail, near 0.45 V, so the dip of the
* winning node at the tail's turn-on (about 0.15 V) never reaches the output
* latch, while the losing node still passes it early.
XNDT  sbln  SBL  VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ switches below mid-rail
XPDT  sbln  SBL  VDD VDD sg13_lv_pmos w=0.60u l=0.13u $ fast rise into the SO inverter
XNDTB sblbn SBLB VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ switches below mid-rail
XPDTB sblbn SBLB VDD VDD sg13_lv_pmos w=0.60u l=0.13u $ fast rise into the SO inverter
XNSO  SO  sbln  VSS VSS sg13_lv_nmos w=0.80u l=0.13u $ dout input and wire
XPSO  SO  sbln  VDD VDD sg13_lv_pmos w=0.60u l=0.13u $ dout input and wire
XNSOB SOB sblbn VSS VSS sg13_lv_nmos w=0.80u l=0.13u $ dout input and wire
XPSOB SOB sblbn VDD VDD sg13_lv_pmos w=0.60u l=0.13u $ dout input and wire

.ends senseamp
