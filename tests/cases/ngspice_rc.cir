RC low-pass driven by a 100 MHz pulse, written with wrdata for the reader tests
V1 a 0 PULSE(0 1.8 1n 0.2n 0.2n 4.8n 10n)
R1 a b 1k
C1 b 0 0.5p

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 30n
wrdata ngspice_rc.txt v(a) v(b)
.endc

.end
