.subckt refbuf ref_in ref_clk vdd vss
bthreshold ref_clk vss v = v(vdd,vss)*0.5*(1 + tanh(30*(v(ref_in,vss)/v(vdd,vss) - 0.5)))
.ends refbuf
