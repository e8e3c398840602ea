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
XNT tail SAE VSS VSS sg13_lv_nmos w=2.00u l=0.13u $ fires the latch, 1.25x the pair

* precharge, low phase only
* Every precharge path also passes a device on SAE, so the reset waits for
* SAE to fall and never fights the latched state, whichever of PREB and SAE
* falls first.
XPSH  prail SAE  VDD  VDD sg13_lv_pmos w=0.80u l=0.13u $ header, feeds both precharge devices
XPPR  SBL   PREB prail VDD sg13_lv_pmos w=0.40u l=0.13u $ resets a full-swing latch inside the low phase
XPPRB SBLB  PREB prail VDD sg13_lv_pmos w=0.40u l=0.13u $ resets a full-swing latch inside the low phase
XPEQ  SBL   PREB eqm  VDD sg13_lv_pmos w=0.40u l=0.13u $ equaliser, 2-stack
XPEQS eqm   SAE  SBLB VDD sg13_lv_pmos w=0.40u l=0.13u $ equaliser, 2-stack

* outputs, SO high when SBL above SBLB
* The first inverter switches low, near 0.4 V, so the common-mode dip of the
* winning node at the tail's turn-on never reaches the output latch.
XNDT  sbln  SBL  VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ strong, low threshold
XPDT  sbln  SBL  VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ weak, low threshold
XNDTB sblbn SBLB VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ strong, low threshold
XPDTB sblbn SBLB VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ weak, low threshold
XNSO  SO  sbln  VSS VSS sg13_lv_nmos w=0.40u l=0.13u $ dout input and wire
XPSO  SO  sbln  VDD VDD sg13_lv_pmos w=0.60u l=0.13u $ dout input and wire
XNSOB SOB sblbn VSS VSS sg13_lv_nmos w=0.40u l=0.13u $ dout input and wire
XPSOB SOB sblbn VDD VDD sg13_lv_pmos w=0.60u l=0.13u $ dout input and wire

.ends senseamp
