* ---------------------------------------------------------------------------
* cout.spice   On-chip output capacitor, hv MOS under MIM
* ---------------------------------------------------------------------------

.subckt cout VOUT VSS

* ---- Thick-oxide MOS array ----
* Thin-oxide devices leak about 0.53 nA/um2 at tt and 3.3 nA/um2 at ff_hot
* (1.26 V), so 4 uA would buy under 0.1 nF. The array is all sg13_hv_nmos,
* 4.1 to 4.3 fF/um2 in inversion at 1.14 to 1.26 V.
* The layout repeats one cell of 40 fingers (400u/10u, 4000 um2, 17 pF), 240
* of them in four quadrants of 60. The kit's hv model gives every instance a
* fixed 35 ohm of gate resistance whatever its fingers, so each quadrant is
* one device with m=60, which the model treats as 60 cells in parallel.
* The array then has 0.15 ohm in series, not the 8.75 ohm of four large
* instances. Mismatch of the cells does not matter here.
XM1  VSS VOUT VSS VSS sg13_hv_nmos w=400u l=10u ng=40 as=76p ad=76p ps=415.2u pd=415.2u m=60  $ quadrant, 1.0 nF
XM2  VSS VOUT VSS VSS sg13_hv_nmos w=400u l=10u ng=40 as=76p ad=76p ps=415.2u pd=415.2u m=60  $ quadrant, 1.0 nF
XM3  VSS VOUT VSS VSS sg13_hv_nmos w=400u l=10u ng=40 as=76p ad=76p ps=415.2u pd=415.2u m=60  $ quadrant, 1.0 nF
XM4  VSS VOUT VSS VSS sg13_hv_nmos w=400u l=10u ng=40 as=76p ad=76p ps=415.2u pd=415.2u m=60  $ quadrant, 1.0 nF

* ---- MIM over the array ----
* 60 pF a cell, 1.32 nF in all (1.19 nF at cap bcs). The flying capacitors
* take the rest of the array area.
XC1   VOUT VSS cap_cmim w=200u l=200u
XC2   VOUT VSS cap_cmim w=200u l=200u
XC3   VOUT VSS cap_cmim w=200u l=200u
XC4   VOUT VSS cap_cmim w=200u l=200u
XC5   VOUT VSS cap_cmim w=200u l=200u
XC6   VOUT VSS cap_cmim w=200u l=200u
XC7   VOUT VSS cap_cmim w=200u l=200u
XC8   VOUT VSS cap_cmim w=200u l=200u
XC9   VOUT VSS cap_cmim w=200u l=200u
XC10  VOUT VSS cap_cmim w=200u l=200u
XC11  VOUT VSS cap_cmim w=200u l=200u
XC12  VOUT VSS cap_cmim w=200u l=200u
XC13  VOUT VSS cap_cmim w=200u l=200u
XC14  VOUT VSS cap_cmim w=200u l=200u
XC15  VOUT VSS cap_cmim w=200u l=200u
XC16  VOUT VSS cap_cmim w=200u l=200u
XC17  VOUT VSS cap_cmim w=200u l=200u
XC18  VOUT VSS cap_cmim w=200u l=200u
XC19  VOUT VSS cap_cmim w=200u l=200u
XC20  VOUT VSS cap_cmim w=200u l=200u
XC21  VOUT VSS cap_cmim w=200u l=200u
XC22  VOUT VSS cap_cmim w=200u l=200u

.ends cout
