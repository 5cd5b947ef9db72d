model_stage: charge, landing and VIN draw of two fires into a held output
* ---------------------------------------------------------------------------
* model_stage.sp   Fire packets of the power stage for the model
* ---------------------------------------------------------------------------

.param vhold = {0.96 * 5 / 4}

* ---- Supplies, clock and reference ----
VVIN    vin_src  0        {vdd}
RVIN    vin_src  vin_amp  0.5
VAMIN   vin_amp  vin      0
VHOLD   vout     0        {vhold}
VMOUT   vout     voutp    0
VMSH    vout     voutl    0
VCLK    clk_src  0        pulse(0 {vdd} 10n 1n 1n 24n 50n)
RCLK    clk_src  clk      50
CWCLK   clk      0        100f
VVREF   vref_src 0        0.96
RVREF   vref_src vref     10k
CVREF   vref     0        2p

* ---- Fires at the edges of 260 and 310 ns ----
* FIRE rises after the CLKP pulse of the edge before, as the controller's does.
VFIRE   fire_src 0        pwl(0 0 240n 0 240.2n {vhold} 262n {vhold} 262.2n 0
+                             290n 0 290.2n {vhold} 312n {vhold} 312.2n 0)
RFIRE   fire_src fire     2k
CFIRE   fire     0        5f

* ---- Stage with its level shifter ----
XLVLSH  vin voutl 0 clk fire vref clkp fire_hv rstn     lvlsh
XPG     vin 0 clk fire_hv p1 p1b p2 p2b                 phasegen
XPWR    vin voutp 0 p1 p1b p2 p2b                       power

.ic v(xpg.phi)=0 v(xpwr.ta)={vhold} v(xpwr.ba)=0 v(xpwr.tb)={vdd} v(xpwr.bb)={vhold}
.save v(clkp) i(vamin) i(vmout) i(vmsh)
.tran 0.05n 370n 0 0.5n

.control
run
let iout = -i(vmout)
let iin = i(vamin)
let ish = i(vmsh)
let vtrig = v(clkp)[0] + 0.6

* Static draw over two skip periods before the first fire
meas tran qin_quiet integ iin from=158.5n to=258.5n
meas tran qsh_quiet integ ish from=158.5n to=258.5n
let iq_vin = qin_quiet / 100e-9
let iq_vout_stage = qsh_quiet / 100e-9

* Each fire from 2 ns before its edge to 2 ns before the one after next
meas tran qout_a integ iout from=258.5n to=308.5n
meas tran qout_b integ iout from=308.5n to=358.5n
meas tran qin_a integ iin from=258.5n to=308.5n
meas tran qin_b integ iin from=308.5n to=358.5n
let q_fire = (qout_a + qout_b) / 2
let q_drive = (qin_a + qin_b) / 2 - q_fire / 2 - iq_vin * 50e-9

* Share of each packet in the output at the next strobe
meas tran t_sample_a when v(clkp)=vtrig rise=1 from=285n
meas tran t_sample_b when v(clkp)=vtrig rise=1 from=335n
meas tran qland_a integ iout from=258.5n to=t_sample_a
meas tran qland_b integ iout from=308.5n to=t_sample_b
let landed = (qland_a / qout_a + qland_b / qout_b) / 2

* Tail time constant from 50 to 90 % of the first packet
let qcum = integ(iout)
meas tran q_at_start find qcum at=258.5n
let q50 = q_at_start + 0.5 * qout_a
let q90 = q_at_start + 0.9 * qout_a
meas tran t50 when qcum=q50 rise=1 from=258.5n
meas tran t90 when qcum=q90 rise=1 from=258.5n
let tau = (t90 - t50) / ln(5)

print q_fire q_drive landed tau iq_vin iq_vout_stage
.endc
.end
