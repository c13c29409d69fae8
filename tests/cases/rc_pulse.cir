RC step and resistive supply load for the wrdata reader tests
vin in 0 pulse(0 1.8 1n 100p 100p 1.4n 4n)
rin in out 500
cout out 0 1p
vdd vdd 0 1.8
rload vdd 0 1.8k
.option method=trap
.control
set num_threads=1
tran 10p 10n 0 100p
set wr_vecnames
wrdata rc_pulse_multi.txt v(in) v(out) i(vdd)
set wr_singlescale
unset wr_vecnames
wrdata rc_pulse_single.txt v(in) v(out) i(vdd)
quit
.endc
.end
