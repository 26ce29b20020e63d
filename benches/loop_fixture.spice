* loop_fixture: the closed loop's bench fixture around the top (spice/alaquad_pll.spice), shared
* by the loop bench (benches/loop.py) and the closure runs (model/swap.py). It instantiates the
* top as xpll, loads every clock output with its 150 fF of spine, and feeds REF_IN through the
* source impedance; the including deck adds the sources of refsrc, en, b0..b2, n0..n4, q0..q4, qh,
* i0..i4 (the I buffer's trim) and icp0..icp2.
* The loop's static controls: power-down off, preset off, SETTLE off, comparator clock idle.
vpd pd 0 0
vpre preset 0 0
vset settle 0 0
vqclk qclk 0 0
xpll refin en pd preset settle b0 b1 b2 n0 n1 n2 n3 n4 q0 q1 q2 q3 q4 qh i0 i1 i2 i3 i4 icp0 icp1 icp2 qclk
+ clki clkib clkq clkqb ref fb vctrl hi lo qcmp vdd 0 alaquad_pll
* the spine: 150 fF on every clock output
cli clki 0 150f
clib clkib 0 150f
clq clkq 0 150f
clqb clkqb 0 150f
* the reference: 100 ps edges through 50 ohm, and about 100 fF of pad and wire (estimate)
rref refsrc refin 50
cpad refin 0 100f
