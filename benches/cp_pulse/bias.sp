* PUMP BIAS
* biasref feeds the pump as in the IP, with the top-level wire loads on its outputs.
xbiasref ibias vmid vdd 0 biasref
cw_ibias ibias 0 20f
cw_vmid vmid 0 20f
