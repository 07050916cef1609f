* Behavioural stand-in for oscillator_core with the CMFB loop
* T(s) = 100 / ((1 + s/p1) (1 + s/p2)), f1 = 10 kHz, f2 = 1 MHz, broken at the fingers' drains.

* Each finger draws 1 mS times v(s) out of its drain.
.subckt finger d g s b
gchannel d b s b 1m
.ends finger

.subckt two_pole tank_p tank_n ibias vcm_ref avdd avss
* DC PATHS
rtank_p tank_p avss 10k
rtank_n tank_n avss 10k
ribias ibias avss 100k

* FINGERS
XF1 pgate vcm_ref control avss finger
XF2 pgate vcm_ref control avss finger

* FIRST POLE
* 2 mS into 10 kOhm gives 20. Cload = 1 / (2 pi 10k 10k).
rload pgate avss 10k
cload pgate avss 1.5915494309189535n

* SECOND POLE
* The buffer gives the other factor of 5. Cpole = 1 / (2 pi 1k 1meg).
ebuffer stage avss pgate avss 5
rpole stage control 1k
cpole control avss 159.15494309189535p
.ends two_pole
