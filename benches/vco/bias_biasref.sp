* The pump's input diode takes the 10 uA of biasref.
xbiasref ibias vmid vdd 0 biasref
xpump_diode ibias ibias vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=4
cw_vmid vmid 0 20f
cw_ibias ibias 0 20f
