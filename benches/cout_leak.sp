cout_leak: output capacitor gate current and capacitance
* ---------------------------------------------------------------------------
* cout_leak.sp   Output capacitor leakage at 1.26 V and capacitance
* ---------------------------------------------------------------------------

VTOP    vtop     0        dc 1.26
XLEAK   vtop     0        cout
VBIAS   vbias    0        dc {vcore} ac 1
XCAP    vbias    0        cout

.control
op
let i_gate_ua = -i(vtop) * 1e6
print i_gate_ua
ac lin 1 1meg 1meg
let c_nf = imag(-i(vbias)) / (2 * pi * 1e6) * 1e9
print c_nf
.endc
.end
