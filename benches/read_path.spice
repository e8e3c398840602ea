* ----------------------------------------------------------------------------
* read_path.spice    pins, registers, control and row path for read benches
* ----------------------------------------------------------------------------

.subckt read_path CLKIN CEIN WEIN A4IN A3IN A2IN A1IN A0IN SCREENIN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB WSEL0 WSEL1 S0 S0B S1 S1B SAE QEN VDD VSS

* ----------------------------------------------------------------------------
* Pin buffers
* ----------------------------------------------------------------------------
XBCK  clk    CLKIN    VDD VSS sg13g2_buf_4
XBCE  ce_pin CEIN     VDD VSS sg13g2_buf_1
XBWE  we_pin WEIN     VDD VSS sg13g2_buf_1
XBA4  a4_pin A4IN     VDD VSS sg13g2_buf_1
XBA3  a3_pin A3IN     VDD VSS sg13g2_buf_1
XBA2  a2_pin A2IN     VDD VSS sg13g2_buf_1
XBA1  a1_pin A1IN     VDD VSS sg13g2_buf_1
XBA0  a0_pin A0IN     VDD VSS sg13g2_buf_1
XBSCR screen SCREENIN VDD VSS sg13g2_buf_1

* ----------------------------------------------------------------------------
* Registers, control and sense-enable chain
* ----------------------------------------------------------------------------
Xrce ce_pin clki ce ceb VDD VSS dff
Xrwe we_pin clki we web VDD VSS dff
Xra4 a4_pin clki a4 a4b VDD VSS dff
Xra3 a3_pin clki a3 a3b VDD VSS dff
Xra2 a2_pin clki a2 a2b VDD VSS dff
Xra1 a1_pin clki a1 a1b VDD VSS dff
Xra0 a0_pin clki a0 a0b VDD VSS dff

Xctrl clk ce we a0 SAE clki clkd rclk PREB wlen WSEL0 WSEL1 S0 S0B S1 S1B QEN VDD VSS ctrl
Xsae rclk screen SAE VDD VSS saechain

* ----------------------------------------------------------------------------
* Row decoder and wordline drivers
* ----------------------------------------------------------------------------
Xdec a4 a3 a2 a1 a4b a3b a2b a1b wlen wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7
+ wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 VDD VSS rowdec
Xwl0  wlb0  WL0  VDD VSS wldrv
Xwl1  wlb1  WL1  VDD VSS wldrv
Xwl2  wlb2  WL2  VDD VSS wldrv
Xwl3  wlb3  WL3  VDD VSS wldrv
Xwl4  wlb4  WL4  VDD VSS wldrv
Xwl5  wlb5  WL5  VDD VSS wldrv
Xwl6  wlb6  WL6  VDD VSS wldrv
Xwl7  wlb7  WL7  VDD VSS wldrv
Xwl8  wlb8  WL8  VDD VSS wldrv
Xwl9  wlb9  WL9  VDD VSS wldrv
Xwl10 wlb10 WL10 VDD VSS wldrv
Xwl11 wlb11 WL11 VDD VSS wldrv
Xwl12 wlb12 WL12 VDD VSS wldrv
Xwl13 wlb13 WL13 VDD VSS wldrv
Xwl14 wlb14 WL14 VDD VSS wldrv
Xwl15 wlb15 WL15 VDD VSS wldrv

* ----------------------------------------------------------------------------
* Loads of the other registers and slices
* ----------------------------------------------------------------------------
* The bench holds one slice, so the gates of the seven others and of the
* eight data registers are placed here as devices, with the wire of all
* eight slices: eight times each port's wire in the extraction of the drawn
* slice (signoff extract of signoff/slice.toml), and the top level.

* data register clock inputs
XNLCK clki VSS VSS VSS sg13_lv_nmos w=2.40u l=0.13u $ 8 x 0.30 um
XPLCK clki VDD VDD VDD sg13_lv_pmos w=4.00u l=0.13u $ 8 x 0.50 um
CWCLKI clki VSS 10f
CWCLKD clkd VSS 4f

* precharge and sense precharge
Xlpre0  VDD VDD PREB VDD precharge
Xlpre1  VDD VDD PREB VDD precharge
Xlpre2  VDD VDD PREB VDD precharge
Xlpre3  VDD VDD PREB VDD precharge
Xlpre4  VDD VDD PREB VDD precharge
Xlpre5  VDD VDD PREB VDD precharge
Xlpre6  VDD VDD PREB VDD precharge
Xlpre7  VDD VDD PREB VDD precharge
Xlpre8  VDD VDD PREB VDD precharge
Xlpre9  VDD VDD PREB VDD precharge
Xlpre10 VDD VDD PREB VDD precharge
Xlpre11 VDD VDD PREB VDD precharge
Xlpre12 VDD VDD PREB VDD precharge
Xlpre13 VDD VDD PREB VDD precharge
XPLSP PREB VDD VDD VDD sg13_lv_pmos w=8.40u l=0.13u $ 7 x 3 x 0.40 um
CWPREB PREB VSS 31.8f

* write drivers
Xlwd0  VSS VSS VSS VSS WSEL0 VSS wdrv
Xlwd1  VSS VSS VSS VSS WSEL0 VSS wdrv
Xlwd2  VSS VSS VSS VSS WSEL0 VSS wdrv
Xlwd3  VSS VSS VSS VSS WSEL0 VSS wdrv
Xlwd4  VSS VSS VSS VSS WSEL0 VSS wdrv
Xlwd5  VSS VSS VSS VSS WSEL0 VSS wdrv
Xlwd6  VSS VSS VSS VSS WSEL0 VSS wdrv
Xlwd7  VSS VSS VSS VSS WSEL1 VSS wdrv
Xlwd8  VSS VSS VSS VSS WSEL1 VSS wdrv
Xlwd9  VSS VSS VSS VSS WSEL1 VSS wdrv
Xlwd10 VSS VSS VSS VSS WSEL1 VSS wdrv
Xlwd11 VSS VSS VSS VSS WSEL1 VSS wdrv
Xlwd12 VSS VSS VSS VSS WSEL1 VSS wdrv
Xlwd13 VSS VSS VSS VSS WSEL1 VSS wdrv
CWWSEL0 WSEL0 VSS 24.1f
CWWSEL1 WSEL1 VSS 17.4f

* column mux selects
Xlmux0 VDD VDD VDD VDD S0 S0B S1 S1B VDD VDD VDD VSS colmux
Xlmux1 VDD VDD VDD VDD S0 S0B S1 S1B VDD VDD VDD VSS colmux
Xlmux2 VDD VDD VDD VDD S0 S0B S1 S1B VDD VDD VDD VSS colmux
Xlmux3 VDD VDD VDD VDD S0 S0B S1 S1B VDD VDD VDD VSS colmux
Xlmux4 VDD VDD VDD VDD S0 S0B S1 S1B VDD VDD VDD VSS colmux
Xlmux5 VDD VDD VDD VDD S0 S0B S1 S1B VDD VDD VDD VSS colmux
Xlmux6 VDD VDD VDD VDD S0 S0B S1 S1B VDD VDD VDD VSS colmux
CWS0  S0  VSS 25.9f
CWS0B S0B VSS 13.0f
CWS1  S1  VSS 25.8f
CWS1B S1B VSS 23.4f

* sense-amplifier tails and output latch enables
XNLSAE SAE VSS VSS VSS sg13_lv_nmos w=21.0u l=0.13u ng=14 $ 7 tails of 3 um
XPLSAE SAE VDD VDD VDD sg13_lv_pmos w=5.60u l=0.13u ng=7 $ 7 sense precharge headers of 0.8 um
CWSAE SAE VSS 30.2f
XNLQEN QEN VSS VSS VSS sg13_lv_nmos w=12.6u l=0.13u ng=7 $ 7 x (2 x 0.60 + 0.60) um
XPLQEN QEN VDD VDD VDD sg13_lv_pmos w=7.00u l=0.13u ng=7 $ 7 x 1.00 um
CWQEN QEN VSS 9.6f

* wordlines
* Eight slices put 31.7 fF of wire on a wordline (3.96 fF each). The benches
* hang 16 drawn bitcells on it, whose own extraction carries 1.85 fF of it
* each, so 2.0 fF is left here.
CWWL0  WL0  VSS 2.0f
CWWL1  WL1  VSS 2.0f
CWWL2  WL2  VSS 2.0f
CWWL3  WL3  VSS 2.0f
CWWL4  WL4  VSS 2.0f
CWWL5  WL5  VSS 2.0f
CWWL6  WL6  VSS 2.0f
CWWL7  WL7  VSS 2.0f
CWWL8  WL8  VSS 2.0f
CWWL9  WL9  VSS 2.0f
CWWL10 WL10 VSS 2.0f
CWWL11 WL11 VSS 2.0f
CWWL12 WL12 VSS 2.0f
CWWL13 WL13 VSS 2.0f
CWWL14 WL14 VSS 2.0f
CWWL15 WL15 VSS 2.0f

.ends read_path
