* biasref's vmid divider and capacitor, copied from circuits/biasref.sp
xrv_top vdd vmid 0 rppd w=1u l=46u
xrv_bottom vmid 0 0 rppd w=1u l=46u
xcv vmid 0 cap_cmim w=70u l=70u
cw_vmid vmid 0 20f
