* Ideal stand-ins for preamp and pseudo_bias, for testing the benches only.
* The split into preamp and preamp_core follows the real block, so that the
* loop benches find the same instance and the same CM sense node.

.subckt preamp ina inb outp outn vgs vcm ib_pre gain1 gain0 init avdd vss vfp
Xcore ina inb outp outn d1 d2 tail vgs vcm gain1 gain0 init avdd vss vfp preamp_core
Rbias avdd ib_pre 500k

* DIFFERENTIAL GAIN
* 1e5 with a 10 Hz pole, so 1 MHz unity gain
Gdiff vss xd d1 d2 1m
Rdiff xd vss 100Meg
Cdiff xd vss 159.155p

* COMMON-MODE FEEDBACK
* 1e4 with a 100 Hz pole, sensed through 1 MOhm a side
Rsa outp cms 1Meg
Rsb outn cms 1Meg
Gcm vss xc vcm cms 10u
Rcm xc vss 1G
Ccm xc vss 1.59155p

* OUTPUT
* 10 kOhm out gives a second pole near 10 MHz with the load
Bp drivep vss v = v(vcm, vss) + v(xc, vss) + 0.5*v(xd, vss)
Bn driven vss v = v(vcm, vss) + v(xc, vss) - 0.5*v(xd, vss)
Rop drivep outp 10k
Ron driven outn 10k
.ends preamp

.subckt preamp_core ina inb outp outn d1 d2 tail vgs vcm gain1 gain0 init avdd vss vfp

* GAIN DECODE
* Unit 1 always in, unit 2 unless 40 dB, units 3 to 5 at 26 dB
Bon en1 vss v = 1
Bwide en2 vss v = v(gain1, vss) + v(gain0, vss) > 0.5*v(avdd, vss) ? 1 : 0
Bnarrow en3 vss v = v(gain1, vss) > 0.5*v(avdd, vss) ? 1 : 0
Binit reset vss v = v(init, vss) > 0.5*v(avdd, vss) ? 1 : 0

* INPUT CAPACITORS AND PAIR
CAa ina sa 20p
CAb inb sb 20p
Cina sa vss 3p
Cinb sb vss 3p
Ed1 d1 vss sa vss 1
Ed2 d2 vss sb vss 1
Rtail tail vss 1Meg

* FEEDBACK UNITS
Xa1 sa outn en1 reset vcm vss standin_unit
Xa2 sa outn en2 reset vcm vss standin_unit
Xa3 sa outn en3 reset vcm vss standin_unit
Xa4 sa outn en3 reset vcm vss standin_unit
Xa5 sa outn en3 reset vcm vss standin_unit
Xb1 sb outp en1 reset vcm vss standin_unit
Xb2 sb outp en2 reset vcm vss standin_unit
Xb3 sb outp en3 reset vcm vss standin_unit
Xb4 sb outp en3 reset vcm vss standin_unit
Xb5 sb outp en3 reset vcm vss standin_unit
.ends preamp_core

.subckt standin_unit sum out enable reset vcm vss
CB sum plate 0.2p
Rleg sum leg 1.1T
* switches as conductances, 1 mS on and 1 fS off
Bleg leg plate i = v(leg, plate) * (v(enable, vss) > 0.5 ? 1m : 1f)
Bout plate out i = v(plate, out) * (v(enable, vss) > 0.5 ? 1m : 1f)
Bpark plate vcm i = v(plate, vcm) * (v(enable, vss) > 0.5 ? 1f : 1m)
Binit sum plate i = v(sum, plate) * (v(reset, vss) > 0.5 ? 1m : 1f)
.ends standin_unit

.subckt pseudo_bias itune vcm vgs avdd vss vfp
Rtune itune vss 100Meg
Vgs gate vss 0.43
Rgs gate vgs 1Meg
Vfp avdd supply 0.9
Rfp supply vfp 1Meg
.ends pseudo_bias
