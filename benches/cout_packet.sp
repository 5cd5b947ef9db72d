cout_packet: output capacitor response to one fire's charge
* ---------------------------------------------------------------------------
* cout_packet.sp   Output capacitor peak under a 158 pC packet
* ---------------------------------------------------------------------------

* ---- Packet ----
* The largest fire, 158 pC in 5 ns, lands on the capacitor alone from 1.19 V.
* A series resistance in the MOS part shows as a peak above the level that
* the charge settles to.
IPKT    0        vout     pulse(0 31.6m 10n 0.1n 0.1n 4.9n 1)
XCOUT   vout     0        cout
.ic v(vout)=1.19

.tran 0.05n 130n
.save v(vout)

* ---- Figures ----
.meas tran vout_peak    max  v(vout)
.meas tran vout_settled find v(vout) at=115n
.meas tran peak_excess_mv param='(vout_peak - vout_settled) * 1000'
.end
