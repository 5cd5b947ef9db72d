* ---------------------------------------------------------------------------
* power.spice   Interleaved 2:1 power stage with final drivers
* ---------------------------------------------------------------------------

.subckt power VIN VOUT VSS P1 P1B P2 P2B

* The stage is drawn (layout/power.tcl), and the converter's benches run its
* extraction, so this netlist carries no wire estimates.

* ---- Make-before-break delay ----

* Bottom-plate switches (S2, S4) close on P and open on its delayed copy,
* top-plate switches (S1, S3) the reverse, so neither plate is driven
* outside VSS to VIN. Long channels set the delay, about 0.9 ns at tt.
* P1 delayed
XDP11n      p1m     P1      VSS     VSS  sg13_hv_nmos w=0.5u   l=1.4u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XDP11p      p1m     P1      VIN     VIN  sg13_hv_pmos w=1u     l=1.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XDP12n      p1d     p1m     VSS     VSS  sg13_hv_nmos w=0.5u   l=1.4u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XDP12p      p1d     p1m     VIN     VIN  sg13_hv_pmos w=1u     l=1.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* P1B delayed
XDP1B1n     p1bm    P1B     VSS     VSS  sg13_hv_nmos w=0.5u   l=1.4u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XDP1B1p     p1bm    P1B     VIN     VIN  sg13_hv_pmos w=1u     l=1.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XDP1B2n     p1bd    p1bm    VSS     VSS  sg13_hv_nmos w=0.5u   l=1.4u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XDP1B2p     p1bd    p1bm    VIN     VIN  sg13_hv_pmos w=1u     l=1.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* P2 delayed
XDP21n      p2m     P2      VSS     VSS  sg13_hv_nmos w=0.5u   l=1.4u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XDP21p      p2m     P2      VIN     VIN  sg13_hv_pmos w=1u     l=1.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XDP22n      p2d     p2m     VSS     VSS  sg13_hv_nmos w=0.5u   l=1.4u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XDP22p      p2d     p2m     VIN     VIN  sg13_hv_pmos w=1u     l=1.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* P2B delayed
XDP2B1n     p2bm    P2B     VSS     VSS  sg13_hv_nmos w=0.5u   l=1.4u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XDP2B1p     p2bm    P2B     VIN     VIN  sg13_hv_pmos w=1u     l=1.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XDP2B2n     p2bd    p2bm    VSS     VSS  sg13_hv_nmos w=0.5u   l=1.4u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XDP2B2p     p2bd    p2bm    VIN     VIN  sg13_hv_pmos w=1u     l=1.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ---- Unit A ----

* S1 gate, low while P1 and its delay are high, fanout about 4
XFG1A0na    g1a_0   P1      fg1a0x  VSS  sg13_hv_nmos w=2u     l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XFG1A0nb    fg1a0x  p1d     VSS     VSS  sg13_hv_nmos w=2u     l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XFG1A0pa    g1a_0   P1      VIN     VIN  sg13_hv_pmos w=2u     l=0.4u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XFG1A0pb    g1a_0   p1d     VIN     VIN  sg13_hv_pmos w=2u     l=0.4u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XFG1A1n     g1a_1   g1a_0   VSS     VSS  sg13_hv_nmos w=2u     l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XFG1A1p     g1a_1   g1a_0   VIN     VIN  sg13_hv_pmos w=4u     l=0.4u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XFG1A2n     g1a     g1a_1   VSS     VSS  sg13_hv_nmos w=8u     l=0.45u ng=2  as=2.72p  ad=1.52p  ps=17.36u pd=8.76u
XFG1A2p     g1a     g1a_1   VIN     VIN  sg13_hv_pmos w=16u    l=0.4u  ng=2  as=5.44p  ad=3.04p  ps=33.36u pd=16.76u

* S2 gates, on while P1 or its delay is high. The middle node
* drives the pmos gate, and the small final pull-down sets the break edge
* that the dead time is tuned with.
XFG2NA0na   g2na_0  P1B     fg2na0x VSS  sg13_hv_nmos w=1u     l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XFG2NA0nb   fg2na0x p1bd    VSS     VSS  sg13_hv_nmos w=1u     l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XFG2NA0pa   g2na_0  P1B     VIN     VIN  sg13_hv_pmos w=1u     l=0.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XFG2NA0pb   g2na_0  p1bd    VIN     VIN  sg13_hv_pmos w=1u     l=0.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XFG2NA1n    g2pa    g2na_0  VSS     VSS  sg13_hv_nmos w=1.5u   l=0.45u ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XFG2NA1p    g2pa    g2na_0  VIN     VIN  sg13_hv_pmos w=3u     l=0.4u  ng=1  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XFG2NA2n    g2na    g2pa    VSS     VSS  sg13_hv_nmos w=1.5u   l=0.45u ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XFG2NA2p    g2na    g2pa    VIN     VIN  sg13_hv_pmos w=10u    l=0.4u  ng=2  as=3.4p   ad=1.9p   ps=21.36u pd=10.76u

* S3 gates, on while P2 and its delay are high. The middle node
* drives the pmos gate.
XFG3NA0na   g3na_0  P2B     VSS     VSS  sg13_hv_nmos w=0.5u   l=0.45u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XFG3NA0nb   g3na_0  p2bd    VSS     VSS  sg13_hv_nmos w=0.5u   l=0.45u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XFG3NA0pa   g3na_0  P2B     fg3na0x VIN  sg13_hv_pmos w=2u     l=0.4u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XFG3NA0pb   fg3na0x p2bd    VIN     VIN  sg13_hv_pmos w=2u     l=0.4u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XFG3NA1n    g3pa    g3na_0  VSS     VSS  sg13_hv_nmos w=1.5u   l=0.45u ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XFG3NA1p    g3pa    g3na_0  VIN     VIN  sg13_hv_pmos w=3u     l=0.4u  ng=1  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XFG3NA2n    g3na    g3pa    VSS     VSS  sg13_hv_nmos w=5u     l=0.45u ng=2  as=1.7p   ad=0.95p  ps=11.36u pd=5.76u
XFG3NA2p    g3na    g3pa    VIN     VIN  sg13_hv_pmos w=10u    l=0.4u  ng=2  as=3.4p   ad=1.9p   ps=21.36u pd=10.76u

* S4 gate, on while P2 or its delay is high, fast make
XFG4A0na    g4a_0   P2B     fg4a0x  VSS  sg13_hv_nmos w=1u     l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XFG4A0nb    fg4a0x  p2bd    VSS     VSS  sg13_hv_nmos w=1u     l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XFG4A0pa    g4a_0   P2B     VIN     VIN  sg13_hv_pmos w=1u     l=0.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XFG4A0pb    g4a_0   p2bd    VIN     VIN  sg13_hv_pmos w=1u     l=0.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XFG4A1n     g4a_1   g4a_0   VSS     VSS  sg13_hv_nmos w=1.5u   l=0.45u ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XFG4A1p     g4a_1   g4a_0   VIN     VIN  sg13_hv_pmos w=3u     l=0.4u  ng=1  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XFG4A2n     g4a     g4a_1   VSS     VSS  sg13_hv_nmos w=4u     l=0.45u ng=2  as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
XFG4A2p     g4a     g4a_1   VIN     VIN  sg13_hv_pmos w=12u    l=0.4u  ng=2  as=4.08p  ad=2.28p  ps=25.36u pd=12.76u

* Switches. S1 to S3 are 68 to 72 ohm at ss_hot. S4 is sized for the
* bottom plate, which it holds near VSS while the flying capacitor
* discharges into VOUT at the start of the parallel phase (about -0.18 V
* at ff_cold). The pmos of S2 and S3 adds little at 1.2 V and is kept small.
XS1A        ta      g1a     VIN     VIN  sg13_hv_pmos w=110u   l=0.4u  ng=10 as=24.2p  ad=20.9p  ps=136.4u pd=113.8u
XS2An       ba      g2na    VOUT    VSS  sg13_hv_nmos w=60u    l=0.45u ng=6  as=14.4p  ad=11.4p  ps=82.88u pd=62.28u
XS2Ap       ba      g2pa    VOUT    VIN  sg13_hv_pmos w=8u     l=0.4u  ng=1  as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XS3An       ta      g3na    VOUT    VSS  sg13_hv_nmos w=60u    l=0.45u ng=6  as=14.4p  ad=11.4p  ps=82.88u pd=62.28u
XS3Ap       ta      g3pa    VOUT    VIN  sg13_hv_pmos w=8u     l=0.4u  ng=1  as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XS4A        ba      g4a     VSS     VSS  sg13_hv_nmos w=90u    l=0.45u ng=10 as=19.8p  ad=17.1p  ps=112.4u pd=93.8u

* Flying capacitor, four 15 pF cells for a common-centroid array. Each
* cell is two 100u x 50u plates, since one MIM may not exceed 5625 um2.
XCA1a      ta      ba      cap_cmim w=100u l=50u
XCA1b      ta      ba      cap_cmim w=100u l=50u
XCA2a      ta      ba      cap_cmim w=100u l=50u
XCA2b      ta      ba      cap_cmim w=100u l=50u
XCA3a      ta      ba      cap_cmim w=100u l=50u
XCA3b      ta      ba      cap_cmim w=100u l=50u
XCA4a      ta      ba      cap_cmim w=100u l=50u
XCA4b      ta      ba      cap_cmim w=100u l=50u

* ---- Unit B ----

* S1 gate
XFG1B0na    g1b_0   P2      fg1b0x  VSS  sg13_hv_nmos w=2u     l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XFG1B0nb    fg1b0x  p2d     VSS     VSS  sg13_hv_nmos w=2u     l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XFG1B0pa    g1b_0   P2      VIN     VIN  sg13_hv_pmos w=2u     l=0.4u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XFG1B0pb    g1b_0   p2d     VIN     VIN  sg13_hv_pmos w=2u     l=0.4u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XFG1B1n     g1b_1   g1b_0   VSS     VSS  sg13_hv_nmos w=2u     l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XFG1B1p     g1b_1   g1b_0   VIN     VIN  sg13_hv_pmos w=4u     l=0.4u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XFG1B2n     g1b     g1b_1   VSS     VSS  sg13_hv_nmos w=8u     l=0.45u ng=2  as=2.72p  ad=1.52p  ps=17.36u pd=8.76u
XFG1B2p     g1b     g1b_1   VIN     VIN  sg13_hv_pmos w=16u    l=0.4u  ng=2  as=5.44p  ad=3.04p  ps=33.36u pd=16.76u

* S2 gates
XFG2NB0na   g2nb_0  P2B     fg2nb0x VSS  sg13_hv_nmos w=1u     l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XFG2NB0nb   fg2nb0x p2bd    VSS     VSS  sg13_hv_nmos w=1u     l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XFG2NB0pa   g2nb_0  P2B     VIN     VIN  sg13_hv_pmos w=1u     l=0.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XFG2NB0pb   g2nb_0  p2bd    VIN     VIN  sg13_hv_pmos w=1u     l=0.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XFG2NB1n    g2pb    g2nb_0  VSS     VSS  sg13_hv_nmos w=1.5u   l=0.45u ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XFG2NB1p    g2pb    g2nb_0  VIN     VIN  sg13_hv_pmos w=3u     l=0.4u  ng=1  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XFG2NB2n    g2nb    g2pb    VSS     VSS  sg13_hv_nmos w=1.5u   l=0.45u ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XFG2NB2p    g2nb    g2pb    VIN     VIN  sg13_hv_pmos w=10u    l=0.4u  ng=2  as=3.4p   ad=1.9p   ps=21.36u pd=10.76u

* S3 gates
XFG3NB0na   g3nb_0  P1B     VSS     VSS  sg13_hv_nmos w=0.5u   l=0.45u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XFG3NB0nb   g3nb_0  p1bd    VSS     VSS  sg13_hv_nmos w=0.5u   l=0.45u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XFG3NB0pa   g3nb_0  P1B     fg3nb0x VIN  sg13_hv_pmos w=2u     l=0.4u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XFG3NB0pb   fg3nb0x p1bd    VIN     VIN  sg13_hv_pmos w=2u     l=0.4u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XFG3NB1n    g3pb    g3nb_0  VSS     VSS  sg13_hv_nmos w=1.5u   l=0.45u ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XFG3NB1p    g3pb    g3nb_0  VIN     VIN  sg13_hv_pmos w=3u     l=0.4u  ng=1  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XFG3NB2n    g3nb    g3pb    VSS     VSS  sg13_hv_nmos w=5u     l=0.45u ng=2  as=1.7p   ad=0.95p  ps=11.36u pd=5.76u
XFG3NB2p    g3nb    g3pb    VIN     VIN  sg13_hv_pmos w=10u    l=0.4u  ng=2  as=3.4p   ad=1.9p   ps=21.36u pd=10.76u

* S4 gate
XFG4B0na    g4b_0   P1B     fg4b0x  VSS  sg13_hv_nmos w=1u     l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XFG4B0nb    fg4b0x  p1bd    VSS     VSS  sg13_hv_nmos w=1u     l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XFG4B0pa    g4b_0   P1B     VIN     VIN  sg13_hv_pmos w=1u     l=0.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XFG4B0pb    g4b_0   p1bd    VIN     VIN  sg13_hv_pmos w=1u     l=0.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XFG4B1n     g4b_1   g4b_0   VSS     VSS  sg13_hv_nmos w=1.5u   l=0.45u ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XFG4B1p     g4b_1   g4b_0   VIN     VIN  sg13_hv_pmos w=3u     l=0.4u  ng=1  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XFG4B2n     g4b     g4b_1   VSS     VSS  sg13_hv_nmos w=4u     l=0.45u ng=2  as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
XFG4B2p     g4b     g4b_1   VIN     VIN  sg13_hv_pmos w=12u    l=0.4u  ng=2  as=4.08p  ad=2.28p  ps=25.36u pd=12.76u

* Switches, sized as in unit A
XS1B        tb      g1b     VIN     VIN  sg13_hv_pmos w=110u   l=0.4u  ng=10 as=24.2p  ad=20.9p  ps=136.4u pd=113.8u
XS2Bn       bb      g2nb    VOUT    VSS  sg13_hv_nmos w=60u    l=0.45u ng=6  as=14.4p  ad=11.4p  ps=82.88u pd=62.28u
XS2Bp       bb      g2pb    VOUT    VIN  sg13_hv_pmos w=8u     l=0.4u  ng=1  as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XS3Bn       tb      g3nb    VOUT    VSS  sg13_hv_nmos w=60u    l=0.45u ng=6  as=14.4p  ad=11.4p  ps=82.88u pd=62.28u
XS3Bp       tb      g3pb    VOUT    VIN  sg13_hv_pmos w=8u     l=0.4u  ng=1  as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XS4B        bb      g4b     VSS     VSS  sg13_hv_nmos w=90u    l=0.45u ng=10 as=19.8p  ad=17.1p  ps=112.4u pd=93.8u

* Flying capacitor, four 15 pF cells for a common-centroid array. Each
* cell is two 100u x 50u plates, since one MIM may not exceed 5625 um2.
XCB1a      tb      bb      cap_cmim w=100u l=50u
XCB1b      tb      bb      cap_cmim w=100u l=50u
XCB2a      tb      bb      cap_cmim w=100u l=50u
XCB2b      tb      bb      cap_cmim w=100u l=50u
XCB3a      tb      bb      cap_cmim w=100u l=50u
XCB3b      tb      bb      cap_cmim w=100u l=50u
XCB4a      tb      bb      cap_cmim w=100u l=50u
XCB4b      tb      bb      cap_cmim w=100u l=50u

.ends power
