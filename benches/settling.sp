probe deck
vdd vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 1n 100p 100p 5n 10n)
xb a 0 0 vdd vdd y sky130_fd_sc_hd__buf_2
xn y n vss vdd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vss vss 0 0
rn n 0 1k
.control
set num_threads=1
tran 10p 20n
meas tran tdel trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} rise=1
.endc
.end
