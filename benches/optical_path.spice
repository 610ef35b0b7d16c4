* optical_path: VCSEL, 50 m fibre and photodiode transit into the pad
.subckt optical_path data pd vss i_avg=67u i_pp=80u
.param two_pi=6.283185307179586
.param c_unit=1p

* VCSEL, maximally flat
.param f_vcsel=1.2g q_vcsel=0.7071068
Evcsel vcsel_drive vss data vss 1
Rvcsel vcsel_drive vcsel_l {1/(two_pi*f_vcsel*c_unit*q_vcsel)}
Lvcsel vcsel_l vcsel {1/(two_pi*f_vcsel*two_pi*f_vcsel*c_unit)}
Cvcsel vcsel vss {c_unit}

* fibre, 4th-order Bessel-Thomson
* The Gaussian of the model has no finite-order form. This filter has its 3 dB
* point (2.83 GHz) and adds 118.9 ps of delay, which the comparison takes out.
.param f_fibre1=4.045136g q_fibre1=0.5219346
.param f_fibre2=4.534980g q_fibre2=0.8055383
Efibre1 fibre1_drive vss vcsel vss 1
Rfibre1 fibre1_drive fibre1_l {1/(two_pi*f_fibre1*c_unit*q_fibre1)}
Lfibre1 fibre1_l fibre1 {1/(two_pi*f_fibre1*two_pi*f_fibre1*c_unit)}
Cfibre1 fibre1 vss {c_unit}
Efibre2 fibre2_drive vss fibre1 vss 1
Rfibre2 fibre2_drive fibre2_l {1/(two_pi*f_fibre2*c_unit*q_fibre2)}
Lfibre2 fibre2_l fibre2 {1/(two_pi*f_fibre2*two_pi*f_fibre2*c_unit)}
Cfibre2 fibre2 vss {c_unit}

* photodiode transit
.param f_transit=2.05g
Etransit transit_drive vss fibre2 vss 1
Rtransit transit_drive transit {1/(two_pi*f_transit*c_unit)}
Ctransit transit vss {c_unit}

* photocurrent into the pad
Bpd vss pd i={i_avg}+{i_pp}*(v(transit,vss)-0.5)
Cpd pd vss 100f
.ends
