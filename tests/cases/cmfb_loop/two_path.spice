* Behavioural stand-in for oscillator_core with the two-path loop of design review R8
* T(s) = 4 / (s/w0 (1 + s/w0)), f0 = 1 MHz, with the integrator's pole moved to 10 Hz
* so that the loop has a finite DC gain (4 f0 / 10 Hz = 4e5).

* Each finger draws 1 mS times v(s) out of its drain, half of the loop's current.
.subckt finger d g s b
gchannel d b s b 1m
.ends finger

.subckt two_path tank_p tank_n ibias vcm_ref avdd avss
* DC PATHS
rtank_p tank_p avss 10k
rtank_n tank_n avss 10k
ribias ibias avss 100k

* FINGERS
XF1 pgate vcm_ref control avss finger
XF2 pgate vcm_ref control avss finger

* INTEGRATOR
* 2 mS into 10 kOhm gives 20, and the amplifier the other 2e4.
* Cint = 1 / (2 pi 1k 10).
rload pgate avss 10k
eamplifier amplified avss pgate avss 2e4
rint amplified integrated 1k
cint integrated avss 15.915494309189535u

* POLE AT F0
* Cpole = 1 / (2 pi 1k 1meg).
ebuffer stage avss integrated avss 1
rpole stage control 1k
cpole control avss 159.15494309189535p
.ends two_path
