RC low-pass driven by a 1.8 V pulse, for the waveform readers
v1 a 0 pulse(0 1.8 0.1n 50p 50p 0.5n 1.2n)
r1 a b 1k
c1 b 0 100f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 2n
wrdata rc_pulse_wrdata.txt v(a) v(b)
set filetype=ascii
write rc_pulse_raw.txt v(a) v(b)
.endc
.end
