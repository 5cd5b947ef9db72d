* ---------------------------------------------------------------------------
* cuyama.spice   Converter top level, block connections only
* ---------------------------------------------------------------------------

.subckt cuyama VIN VOUT VSS CLK VREF FORCE

* ---- Wire estimates ----
* CLK runs to both the phase generator and the level shifter. Without its
* wire load the clock pin is a sub-picosecond node behind the 50 ohm source,
* on which transient runs stop with "timestep too small".
CWCLK      CLK  VSS                                         100f
* The comparator and the divider are drawn, but the wires between the
* blocks are not: VFB from the divider to the comparator, DEC on to the
* controller.
CWVFB      VFB  VSS                                         2f
CWDEC      DEC  VSS                                         2f

* ---- VIN domain ----
Xphasegen  VIN VSS CLK FIRE_HV P1 P1B P2 P2B                phasegen
Xpower     VIN VOUT VSS P1 P1B P2 P2B                       power
Xlvlsh     VIN VOUT VSS CLK FIRE VREF CLKP FIRE_HV RSTN      lvlsh

* ---- VOUT domain ----
Xcout      VOUT VSS                                         cout
Xdivider   VOUT VFB VSS                                     divider
Xcmp       VOUT VSS CLKP VFB VREF DEC                       cmp
Xctrl      VOUT VSS CLKP RSTN DEC FORCE FIRE                ctrl

.ends cuyama
