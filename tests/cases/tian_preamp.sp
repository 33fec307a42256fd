* preamp and CMFB stand-in for the probe split
.subckt preamp ina inb outp outn vgs vcm ib_pre gain1 gain0 init avdd vss vfp
Xcore ina inb outp outn d1 d2 tail vgs vcm gain1 gain0 init avdd vss vfp preamp_core
XN3a d1 vc vss vss sg13_hv_nmos w=10u l=100u ng=1
XN4a d2 vc vss vss sg13_hv_nmos w=10u l=100u ng=1
XRsa outp cms vss rhigh w=0.5u l=368u b=0
XRsb outn cms vss rhigh w=0.5u l=368u b=0
XPc1 vc cms ctail ctail sg13_hv_pmos w=10u l=2u ng=2
XNc1 vc vc vss vss sg13_hv_nmos w=20u l=100u ng=2
.ends preamp
