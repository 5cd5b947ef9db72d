fire_timing: decision path from CLKP to the phase generator's sample
* ---------------------------------------------------------------------------
* fire_timing.sp   FIRE_HV timing against the phase generator's sample
* ---------------------------------------------------------------------------

* ---- Supplies, clock and reference ----
VVIN    vin      0        {vdd}
VCORE   vout     0        {vcore}
VCLK    clk_src  0        pulse(0 {vdd} 10n 1n 1n 24n 50n)
RCLK    clk_src  clk      50
CWCLK   clk      0        100f
VVREF   vref_src 0        0.96
RVREF   vref_src vref     10k
CVREF   vref     0        2p

* ---- Decision pattern, one sample an edge, changing 15 ns after it ----
VDEC    dec_src  0        pwl(0 0 350.5n 0 350.7n {vcore} 375.5n {vcore} 375.7n 0 425.5n 0
+                             425.7n {vcore} 550.5n {vcore} 550.7n 0 600.5n 0 600.7n {vcore}
+                             625.5n {vcore} 625.7n 0 700.5n 0 700.7n {vcore} 750.5n {vcore}
+                             750.7n 0 775.5n 0 775.7n {vcore} 850.5n {vcore} 850.7n 0 875.5n 0
+                             875.7n {vcore} 900.5n {vcore} 900.7n 0 950.5n 0 950.7n {vcore}
+                             1025.5n {vcore} 1025.7n 0)
RDEC    dec_src  dec      2k
CDEC    dec      0        5f
RFORCE  force    0        10k

* ---- Decision path with the power stage as gate load ----
XLVLSH  vin vout 0 clk fire vref clkp fire_hv rstn      lvlsh
XCTRL   vout 0 clkp rstn dec force fire                 ctrl
XPG     vin 0 clk fire_hv p1 p1b p2 p2b                 phasegen
XPWR    vin vout 0 p1 p1b p2 p2b                        power

* Start the toggle stage and both flying capacitors in one resting state,
* without which the operating point does not converge.
.ic v(xpg.phi)=0 v(xpwr.ta)={vcore} v(xpwr.ba)=0 v(xpwr.tb)={vdd} v(xpwr.bb)={vcore}

.save v(clk) v(fire_hv) v(p1) v(vin)
.tran 0.05n 1.2u 0 1n

.control
run
let half = v(vin)[0] / 2
let first_edge = 10.5e-9
let half_period = 25e-9

* FIRE_HV edges against the last clock edge
let t_early = 1
let t_late = 0
let k = 1
while k <= 60
  meas tran tx when v(fire_hv)=$&half cross=$&k from=300n
  if tx gt 0
    let after = tx - first_edge - floor((tx - first_edge) / half_period) * half_period
    if after lt t_early
      let t_early = after
    end
    if after gt t_late
      let t_late = after
    end
  end
  let tx = -1
  let k = k + 1
end

* Toggles against the FIRE_HV level seen just before each edge
let errors = 0
let edges = 0
let n = 13
while n <= 44
  let edge = first_edge + n * half_period
  meas tran before find v(fire_hv) at=$&edge
  let probe_from = edge + 0.5e-9
  let probe_to = edge + 20e-9
  meas tran p1_from find v(p1) at=$&probe_from
  meas tran p1_to find v(p1) at=$&probe_to
  let wanted = before gt half
  let toggled = (p1_from gt half) ne (p1_to gt half)
  if wanted ne toggled
    let errors = errors + 1
  end
  let edges = edges + 1
  let n = n + 1
end

let t_firehv_min_ns = t_early * 1e9
let t_firehv_max_ns = t_late * 1e9
let fire_errors = errors
let edges_checked = edges
print t_firehv_min_ns t_firehv_max_ns fire_errors edges_checked
.endc
.end
