* flat_optical_path: photocurrent that follows the laser drive with no filtering
.subckt optical_path data pd vss i_avg=67u i_pp=80u
Bpd vss pd i={i_avg}+{i_pp}*(v(data,vss)-0.5)
Cpd pd vss 100f
.ends
