lacramp power bench, controller: its kit-cell transistors on the recorded inputs
* ==============================================================================
* power_logic.sp   Supply power of the controller alone
* ==============================================================================
* benches/power.py writes the controller's inputs, as the boundary cells of
* benches/power.sp drove them, into LOGIC_INPUTS, and the window of one
* whole cycle into WINDOW_FROM and WINDOW_TO. The controller alone steps
* only at its own edges, where in the converter it would follow the ring.

.include $ROOT/build/lacramp_ctrl_syn.sp
.include $ROOT/spice/lacramp_ctrl_gates.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The run starts from every node at 0 V with the supply present and reset
* held (uic), because the operating point of some 11,000 transistors does not
* converge (lacramp_ctrl_gates.sp). The cells that the controller drives have
* a supply of their own, because their current is counted in power.sp.
.global vdd_logic
VLOG   vdd_logic 0   {vdd}
VLOAD  vload     0   {vdd}

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
LOGIC_INPUTS

* ------------------------------------------------------------------------------
* Controller and the loads of lacramp_timing.sp
* ------------------------------------------------------------------------------
Xctrl  clkl rstl convl syncl
+ ql0 ql1 ql2 ql3 ql4 ql5 ql6 ql7 ql8 ql9 ql10 ql11 ql12 ql13 ql14 ql15 ql16 ql17 ql18 ql19 ql20 ql21 ql22 ql23 ql24
+ trkl trk_nl rampl clr_nl
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10
+ dfrac0 dfrac1 dfrac2 valid err vload 0  lacramp_ctrl
Xout_trk   trk    trkl   vload 0  sg13g2_buf_4
Xout_trkn  trk_n  trk_nl vload 0  sg13g2_buf_4
Xout_ramp  rampb  rampl  vload 0  sg13g2_dlygate4sd3_1
Xout_rampn ramp_n rampb  vload 0  sg13g2_inv_2
Xout_rampp ramp   ramp_n vload 0  sg13g2_inv_2
Xout_clr   clr_n  clr_nl vload 0  sg13g2_buf_2
Cw_ramp    ramp   0   20f
Cw_trk     trk    0   10f
Cw_trkn    trk_n  0   10f
Cw_clr     clr_n  0   20f
CL0    dout0    0   10f                           $ readout input and wire
CL1    dout1    0   10f
CL2    dout2    0   10f
CL3    dout3    0   10f
CL4    dout4    0   10f
CL5    dout5    0   10f
CL6    dout6    0   10f
CL7    dout7    0   10f
CL8    dout8    0   10f
CL9    dout9    0   10f
CL10   dout10   0   10f
CLF0   dfrac0   0   10f
CLF1   dfrac1   0   10f
CLF2   dfrac2   0   10f
CLV    valid    0   10f
CLE    err      0   10f

.control
set num_threads=1
save v(trkl) v(vload) i(vlog) i(vclkl) i(vrstl) i(vconvl) i(vsyncl)
+ i(vql0) i(vql1) i(vql2) i(vql3) i(vql4) i(vql5) i(vql6) i(vql7) i(vql8) i(vql9)
+ i(vql10) i(vql11) i(vql12) i(vql13) i(vql14) i(vql15) i(vql16) i(vql17) i(vql18)
+ i(vql19) i(vql20) i(vql21) i(vql22) i(vql23) i(vql24)
* KLU factors the matrix of the logic several times faster than the default
* solver; this deck runs no .noise.
option klu
tran 10p WINDOW_TO 0 1n uic
rusage time

* ------------------------------------------------------------------------------
* Power over the window
* ------------------------------------------------------------------------------
* The controller's own supply, and the charge that the boundary cells put
* into its input pins, which they draw from VDD: the positive part of each
* source's current into the pin.
let vsupply = v(vload)[0]
let t_from = WINDOW_FROM
let t_to = WINDOW_TO
let logic = -1
meas tran logic avg i(vlog) from=$&t_from to=$&t_to
if logic gt 0
  echo "error: the controller supply delivers no current"
  quit 1
end
let into = -(i(vclkl) + i(vrstl) + i(vconvl) + i(vsyncl)
+ + i(vql0) + i(vql1) + i(vql2) + i(vql3) + i(vql4) + i(vql5) + i(vql6) + i(vql7)
+ + i(vql8) + i(vql9) + i(vql10) + i(vql11) + i(vql12) + i(vql13) + i(vql14)
+ + i(vql15) + i(vql16) + i(vql17) + i(vql18) + i(vql19) + i(vql20) + i(vql21)
+ + i(vql22) + i(vql23) + i(vql24))
let charging = into * (into gt 0)
let drive = -1
meas tran drive avg charging from=$&t_from to=$&t_to
let level = -9
meas tran level find v(trkl) at=$&t_to
if drive lt 0 or level lt -1
  echo "error: no input charge or no TRK level at the end of the window"
  quit 1
end
let power_logic = -logic * vsupply * 1e3
let power_drive = drive * vsupply * 1e3
echo "power_logic_mw = $&power_logic"
echo "power_drive_mw = $&power_drive"
.endc
.end
