figmar sense-enable chain, normal and screen taps from CLK
* ----------------------------------------------------------------------------
* saechain.sp    CLK to SAE on both taps of the chain
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* One read from an idle state, CE registered low, so the CE register rises
* as in the split command's read. It runs twice, first with SCREEN low and
* then high, so that SCREEN is static in both, as on the tester and in the
* field.

* ----------------------------------------------------------------------------
* Control, chain and registers
* ----------------------------------------------------------------------------
* As in netlist/figmar.spice. All 15 registers are placed, because their
* clock inverters load CLKI, which feeds the CLKD replica. Every register
* but CE holds 0 throughout.
VVDD vdd 0 {vdd}
VVIN vin 0 {vdd}

Xctrl clk ce_q we_q a0_q sae clki clkd rclk preb wlen wsel0 wsel1 s0 s0b s1 s1b
+ qen vdd 0 ctrl
Xsae rclk screen sae vdd 0 saechain

Xrce ce clki ce_q ce_qb vdd 0 dff
Xrwe 0  clki we_q we_qb vdd 0 dff
Xra4 0  clki a4_q a4_qb vdd 0 dff
Xra3 0  clki a3_q a3_qb vdd 0 dff
Xra2 0  clki a2_q a2_qb vdd 0 dff
Xra1 0  clki a1_q a1_qb vdd 0 dff
Xra0 0  clki a0_q a0_qb vdd 0 dff
Xrd7 0  clki d7_q d7_qb vdd 0 dff
Xrd6 0  clki d6_q d6_qb vdd 0 dff
Xrd5 0  clki d5_q d5_qb vdd 0 dff
Xrd4 0  clki d4_q d4_qb vdd 0 dff
Xrd3 0  clki d3_q d3_qb vdd 0 dff
Xrd2 0  clki d2_q d2_qb vdd 0 dff
Xrd1 0  clki d1_q d1_qb vdd 0 dff
Xrd0 0  clki d0_q d0_qb vdd 0 dff

* top-level wire
CWCLKI clki 0 10f
CWCLKD clkd 0 4f

* ----------------------------------------------------------------------------
* SAE load
* ----------------------------------------------------------------------------
* Eight drawn slices, each with a 0.8 um header, two 1.5 um tail fingers and
* 3.77 fF of wire on SAE, as the slice's extraction gives them at tt, ss and
* ff (cells.spice of a slice_read run of signoff/slice.toml). The tails'
* drains sit on VSS here, so the Miller charge of the falling tail node is
* left out.
XNLSAE sae 0 0 0 sg13_lv_nmos w=24.0u l=0.13u ng=16 pre_layout=0 $ 8 tails, 2 x 1.5 um
XPLSAE sae vdd vdd vdd sg13_lv_pmos w=6.40u l=0.13u ng=8 pre_layout=0 $ 8 headers of 0.8 um
CWSAE sae 0 30.1f

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Clock at 100 MHz through a kit buffer, inputs half a cycle ahead.
VCLK clks 0 PULSE(0 {vdd} 10n 100p 100p 4.9n 10n)
XBCLK clk clks vin 0 sg13g2_buf_4

VCE ces 0 PWL(0 0 5n 0 5.1n {vdd})
XBCE ce ces vin 0 sg13g2_buf_2
VSCREEN screens 0 0
XBSCREEN screen screens vin 0 sg13g2_buf_1

* registers hold 0
.ic v(xrce.s)=0 v(xrce.m)={vdd} v(xrwe.s)=0 v(xrwe.m)={vdd}
.ic v(xra4.s)=0 v(xra4.m)={vdd} v(xra3.s)=0 v(xra3.m)={vdd}
.ic v(xra2.s)=0 v(xra2.m)={vdd} v(xra1.s)=0 v(xra1.m)={vdd}
.ic v(xra0.s)=0 v(xra0.m)={vdd} v(xrd7.s)=0 v(xrd7.m)={vdd}
.ic v(xrd6.s)=0 v(xrd6.m)={vdd} v(xrd5.s)=0 v(xrd5.m)={vdd}
.ic v(xrd4.s)=0 v(xrd4.m)={vdd} v(xrd3.s)=0 v(xrd3.m)={vdd}
.ic v(xrd2.s)=0 v(xrd2.m)={vdd} v(xrd1.s)=0 v(xrd1.m)={vdd}
.ic v(xrd0.s)=0 v(xrd0.m)={vdd}

* ----------------------------------------------------------------------------
* Simulation
* ----------------------------------------------------------------------------
* Trapezoidal integration at the project's reltol=1e-4, the step capped at
* 10 ps. Against a reference with gear, reltol=1e-5 and a 1 ps cap at tt,
* ss and ff (344 to 365 s of CPU a corner), the lead moved by at most
* 0.07 ps and CLK to SAE by at most 2.7 ps, at about a ninth of the time.
.save v(clk) v(sae) v(vdd)
.option method=trap
.tran 10p 13n 0 10p

.control
run
meas tran supply find v(vdd) at=5n
let thr = supply / 2

meas tran clk_normal when v(clk)=thr rise=1
meas tran sae_normal when v(sae)=thr rise=1
let t_clk_sae_ns = 1e9 * (sae_normal - clk_normal)
echo "t_clk_sae_ns = $&t_clk_sae_ns"

* The second run makes a new plot, so the first run's values are named
* by their plot, tran1.
alter vscreen dc = supply
run
meas tran clk_screen when v(clk)=tran1.thr rise=1
meas tran sae_screen when v(sae)=tran1.thr rise=1
let t_clk_sae_screen_ns = 1e9 * (sae_screen - clk_screen)
let screen_lead_ps = 1e3 * (tran1.t_clk_sae_ns - t_clk_sae_screen_ns)
echo "t_clk_sae_screen_ns = $&t_clk_sae_screen_ns"
echo "screen_lead_ps = $&screen_lead_ps"
.endc

.end
