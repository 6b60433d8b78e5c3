.subckt lpf vctrl vss

* VALUES
.param r=7.5k c1=60p c2=0.7p

* GEOMETRY
* rppd is 260 ohm/sq at res_typ on a width grown by 12 nm, plus 35 ohm.um of head resistance at each end.
.param rw=1u rb=1
.param rleff={(r - 2*35e-6/rw)*(rw + 0.012u)/260}
.param rl={(rleff - rb*(2/1.85*(rw + 0.006u) + 0.18u))/(rb + 1)}
* C1 is split into eight square plates because a single MIM plate is limited to 5625 um2.
* Plate side solves 1.5 fF/um2 of area plus 0.04 fF/um of edge for the plate value.
.param c1plate={c1/8}
.param c1side={1e-6*(-0.16e-15 + sqrt(0.0256e-30 + 6e-15*c1plate))/3e-15}
.param c2side={1e-6*(-0.16e-15 + sqrt(0.0256e-30 + 6e-15*c2))/3e-15}

* ZERO RESISTOR
XR vctrl mid vss rppd w={rw} l={rl} b={rb} $ 1 um wide, one bend, two 13.8 um legs at 7.5 kohm

* INTEGRATING CAPACITOR
XC1a mid vss cap_cmim w={c1side} l={c1side} $ eight plates of 70.7 um at 60 pF, each under the 5625 um2 plate limit
XC1b mid vss cap_cmim w={c1side} l={c1side} $ same
XC1c mid vss cap_cmim w={c1side} l={c1side} $ same
XC1d mid vss cap_cmim w={c1side} l={c1side} $ same
XC1e mid vss cap_cmim w={c1side} l={c1side} $ same
XC1f mid vss cap_cmim w={c1side} l={c1side} $ same
XC1g mid vss cap_cmim w={c1side} l={c1side} $ same
XC1h mid vss cap_cmim w={c1side} l={c1side} $ same

* RIPPLE CAPACITOR
XC2 vctrl vss cap_cmim w={c2side} l={c2side} $ one 21.5 um plate at 0.7 pF, with about 0.37 pF of the blocks on vctrl
.ends lpf
