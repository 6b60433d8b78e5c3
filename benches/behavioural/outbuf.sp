.subckt outbuf tap clk_en clk_out vdd vss
bbuffer clk_out vss v = v(vdd,vss)*0.5*(1 + tanh(30*(v(tap,vss)/v(vdd,vss) - 0.5)))*min(max(v(clk_en,vss)/v(vdd,vss), 0), 1)
.ends outbuf
