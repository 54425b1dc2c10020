* =============================================================================
* held_clock.spice : divider state for benches with CLK held
* =============================================================================
* With CLK held low the master follows the slave and the slave holds its
* state through its own keeper, so the operating point has two solutions.
* The node sets start it with the slave high, where CHOP is high and P1 and
* Q1 conduct. Where Newton fails and ngspice falls back on gmin stepping,
* which drops node sets, the sizing of the slave's keeper brings it up high.

.nodeset v(xcore.xclk.slave)={vdd}  v(xcore.xclk.slaveb)=0  v(xcore.xclk.slaver)={vdd}  v(xcore.xclk.slavec)=0
.nodeset v(xcore.xclk.master)=0     v(xcore.xclk.masterb)={vdd} v(xcore.xclk.masterr)=0  v(xcore.xclk.masterc)={vdd}
.nodeset v(xcore.xclk.chop)={vdd}   v(xcore.xclk.chopb)=0
