* psrr_tone: tones at 100k over 5.6 periods; made by tests/cases/make_cases.py
* vdd  = 1.2 + 10 mV sin(wt + 0.3)
* vout = 0.5 + 2 V/s * t + 0.2 mV sin(wt + 1.1) + 0.05 mV sin(2wt)
* vpd  = 0.35 + 3 mV sin(wt - 0.5)
bvdd vdd 0 v = 1.2 + 10e-3*sin(2*pi*100e3*time + 0.3)
bvout vout 0 v = 0.5 + 2*time + 0.2e-3*sin(2*pi*100e3*time + 1.1) + 0.05e-3*sin(4*pi*100e3*time)
bvpd vpd 0 v = 0.35 + 3e-3*sin(2*pi*100e3*time - 0.5)
.control
set filetype=binary
tran 100n 56u 0 100n
write psrr_tone.raw v(vdd) v(vout) v(vpd)
.endc
.end
