* =============================================================================
* fixture.spice : bridge, pin drivers and loads around the amplifier
* =============================================================================

* -----------------------------------------------------------------------------
* Dual NTC bridge
* -----------------------------------------------------------------------------
* Thevenin form of two half-bridges of 11.4 kohm thermistors and foil
* resistors, 0.6 V common mode, driven by the wanted differential voltage on
* VD. The 5.7 kohm source resistance is noiseless when noisy = 0.

.subckt bridge INP INN VD params: noisy=1
VCM   cm 0   0.6
EPOS  p  cm  VD 0  0.5
ENEG  n  cm  VD 0 -0.5
RPOS  p  INP 5.7k  noisy={noisy}
RNEG  n  INN 5.7k  noisy={noisy}
CPOS  INP 0  5p
CNEG  INN 0  5p
.ends bridge

* -----------------------------------------------------------------------------
* Pin driver
* -----------------------------------------------------------------------------
* Board trace and driver impedance in front of a digital pin.

.subckt pin_driver SOURCE PIN
RSOURCE  SOURCE PIN  1k
CPAD     PIN    0    2p
.ends pin_driver

* -----------------------------------------------------------------------------
* Harness
* -----------------------------------------------------------------------------
* The amplifier with its bridge, pin drivers and 20 pF loads. Each *_SOURCE
* node is driven by a bench source at the pin level it wants.

.subckt harness AVDD VD CLK_SOURCE RANGE_SOURCE RRL_SOURCE T3_SOURCE T2_SOURCE
+ T1_SOURCE T0_SOURCE OUTP OUTN params: noisy=1
XDUT   AVDD 0 INP INN OUTP OUTN CLK RANGE TRIM3 TRIM2 TRIM1 TRIM0 RRL_EN vasel
XBRIDGE INP INN VD bridge noisy={noisy}
XCLK   CLK_SOURCE   CLK    pin_driver
XRANGE RANGE_SOURCE RANGE  pin_driver
XRRL   RRL_SOURCE   RRL_EN pin_driver
XT3    T3_SOURCE    TRIM3  pin_driver
XT2    T2_SOURCE    TRIM2  pin_driver
XT1    T1_SOURCE    TRIM1  pin_driver
XT0    T0_SOURCE    TRIM0  pin_driver
CLOADP OUTP 0 20p
CLOADN OUTN 0 20p
.ends harness

* -----------------------------------------------------------------------------
* Static pins
* -----------------------------------------------------------------------------
* Bridge at zero input, CLK held low, RRL off, trim code 8, and the range
* given by range16, around an amplifier that a bench has opened for a loop gain.

.subckt static_pins AVDD INP INN OUTP OUTN CLK RANGE TRIM3 TRIM2 TRIM1 TRIM0
+ RRL_EN params: range16=1
XBRIDGE INP INN VD bridge
VD      VD 0 0
XCLK    CLK_S CLK pin_driver
VCLK    CLK_S 0 0
XRANGE  RANGE_S RANGE pin_driver
ERANGE  RANGE_S 0 AVDD 0 {range16}
XRRL    RRL_S RRL_EN pin_driver
VRRL    RRL_S 0 0
XT3     AVDD TRIM3 pin_driver
XT2     0 TRIM2 pin_driver
XT1     0 TRIM1 pin_driver
XT0     0 TRIM0 pin_driver
CLOADP  OUTP 0 20p
CLOADN  OUTN 0 20p
.ends static_pins
