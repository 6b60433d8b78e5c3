.subckt retime_behavioural d clk q vdd vss

* ENABLED CLOCK TIME
* count integrates, in ns, the time that d and clk have both been high. The settling run's
* enables rise once, while clk is low, so count starts at the first clock edge that takes them
* and q never falls.
bcount vss count i = v(d,vss)/v(vdd,vss)*0.5*(1 + tanh(30*(v(clk,vss) - 0.5*v(vdd,vss))))
ccount count vss 1e-9
rcount count vss 1e12

* CLOCK TO Q
* q runs from 0 to 1, and rises retime_ckq after the clock edge with an edge of about 20 ps.
bq q vss v = 0.5*(1 + tanh(100*(v(count,vss) - 1e9*retime_ckq)))
.ends retime_behavioural
