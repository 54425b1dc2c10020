* =============================================================================
* noise.cir : amplifier at gain 80 for the .noise estimate
* =============================================================================
* CLK is held, so the choppers stay in one phase, and the RRL is off. The
* bridge resistors are noiseless because the bridge's own noise is excluded.

.include $ROOT/cells/vasel.spice
.include $ROOT/benches/fixture.spice

XH     AVDD VD CLK_S RANGE_S RRL_S T3_S T2_S T1_S T0_S OUTP OUTN harness noisy=0
VDD    AVDD 0 {vdd}
vin    VD 0 dc 0 ac 1
VCLK   CLK_S 0 0
VRANGE RANGE_S 0 0
VRRL   RRL_S 0 0
VT3    T3_S 0 {vdd}
VT2    T2_S 0 0
VT1    T1_S 0 0
VT0    T0_S 0 0

* Divider held with the slave high, so P1 and Q1 conduct
.nodeset v(xh.xdut.xcore.xclk.slave)={vdd}  v(xh.xdut.xcore.xclk.slaveb)=0  v(xh.xdut.xcore.xclk.slaver)={vdd}  v(xh.xdut.xcore.xclk.slavec)=0
.nodeset v(xh.xdut.xcore.xclk.master)=0     v(xh.xdut.xcore.xclk.masterb)={vdd} v(xh.xdut.xcore.xclk.masterr)=0  v(xh.xdut.xcore.xclk.masterc)={vdd}
.nodeset v(xh.xdut.xcore.xclk.chop)={vdd}   v(xh.xdut.xcore.xclk.chopb)=0
