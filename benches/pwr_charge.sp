Drive charge per fire at 3.6 V
* ---------------------------------------------------------------------------
* pwr_charge.sp   VIN charge of phase generator and drivers per fire
* ---------------------------------------------------------------------------

.param vin = 3.6

* ---- Supplies and clock ----
* The phase generator has its own supply, and the power stage's final
* drivers are separated from the switches by subtracting the S1 currents.
vpg     vpgsrc  0       {vin}
rpg     vpgsrc  VINPG   0.5
vsup    vsup    0       {vin}
rsup    vsup    VIN     0.5
vclk    clksrc  0       pulse(0 {vin} 10n 1n 1n 24n 50n)
rclk    clksrc  CLK     50

* ---- Forced firing ----
vfire   firesrc 0       {vin}
rfire   firesrc FIRE_HV 1k

* ---- Device under test ----
xpg     VINPG 0 CLK FIRE_HV P1 P1B P2 P2B phasegen
xpwr    VIN VOUTP 0 P1 P1B P2 P2B power

* ---- Output ----
vmeas   VOUTP   VOUT    0
* Ideal reservoir, as in the plate bench
cout    VOUT    0       50n
iload   VOUT    0       pwl(0 0 1n 1m)

.ic v(VOUT)=1.26 v(xpg.phi)=0
.ic v(xpwr.ta)=1.26 v(xpwr.ba)=0 v(xpwr.tb)={vin} v(xpwr.bb)=1.26

.save i(vpg) i(vsup) i(vmeas)
.save @n.xpwr.xs1a.nsg13_hv_pmos[ids] @n.xpwr.xs1b.nsg13_hv_pmos[ids]

.tran 0.1n 250n

.control
run

* Eight fires, window starts and ends midway between clock edges
let i_pg = -i(vpg)
let i_drv = -i(vsup) - @n.xpwr.xs1a.nsg13_hv_pmos[ids] - @n.xpwr.xs1b.nsg13_hv_pmos[ids]
meas tran q_pg_c integ i_pg from=48n to=248n
meas tran q_drv_c integ i_drv from=48n to=248n
meas tran q_out_c integ i(vmeas) from=48n to=248n
let q_drive_pc = (q_pg_c + q_drv_c) / 8 * 1e12
let q_pg_pc = q_pg_c / 8 * 1e12
let q_out_pc = q_out_c / 8 * 1e12
echo "q_drive_pc = $&q_drive_pc"
echo "q_phasegen_pc = $&q_pg_pc"
echo "q_out_pc = $&q_out_pc"
.endc

.end
