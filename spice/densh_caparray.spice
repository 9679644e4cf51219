* densh_caparray: split hold capacitance in a 4 x 4 array with a dummy ring

.subckt densh_caparray x y z vss

* 12.9u x 12.9u is about 250 fF, so 4 units give Csh1 and 12 give Csh2 and the 16 fill a square common-centroid array

* csh1, centre of the array
xcsh1_1 x y cap_cmim w=12.9u l=12.9u
xcsh1_2 x y cap_cmim w=12.9u l=12.9u
xcsh1_3 x y cap_cmim w=12.9u l=12.9u
xcsh1_4 x y cap_cmim w=12.9u l=12.9u

* csh2, around csh1
xcsh2_1 x z cap_cmim w=12.9u l=12.9u
xcsh2_2 x z cap_cmim w=12.9u l=12.9u
xcsh2_3 x z cap_cmim w=12.9u l=12.9u
xcsh2_4 x z cap_cmim w=12.9u l=12.9u
xcsh2_5 x z cap_cmim w=12.9u l=12.9u
xcsh2_6 x z cap_cmim w=12.9u l=12.9u
xcsh2_7 x z cap_cmim w=12.9u l=12.9u
xcsh2_8 x z cap_cmim w=12.9u l=12.9u
xcsh2_9 x z cap_cmim w=12.9u l=12.9u
xcsh2_10 x z cap_cmim w=12.9u l=12.9u
xcsh2_11 x z cap_cmim w=12.9u l=12.9u
xcsh2_12 x z cap_cmim w=12.9u l=12.9u

* dummy ring, both plates on vss
xdummy_1 vss vss cap_cmim w=12.9u l=12.9u
xdummy_2 vss vss cap_cmim w=12.9u l=12.9u
xdummy_3 vss vss cap_cmim w=12.9u l=12.9u
xdummy_4 vss vss cap_cmim w=12.9u l=12.9u
xdummy_5 vss vss cap_cmim w=12.9u l=12.9u
xdummy_6 vss vss cap_cmim w=12.9u l=12.9u
xdummy_7 vss vss cap_cmim w=12.9u l=12.9u
xdummy_8 vss vss cap_cmim w=12.9u l=12.9u
xdummy_9 vss vss cap_cmim w=12.9u l=12.9u
xdummy_10 vss vss cap_cmim w=12.9u l=12.9u
xdummy_11 vss vss cap_cmim w=12.9u l=12.9u
xdummy_12 vss vss cap_cmim w=12.9u l=12.9u
xdummy_13 vss vss cap_cmim w=12.9u l=12.9u
xdummy_14 vss vss cap_cmim w=12.9u l=12.9u
xdummy_15 vss vss cap_cmim w=12.9u l=12.9u
xdummy_16 vss vss cap_cmim w=12.9u l=12.9u
xdummy_17 vss vss cap_cmim w=12.9u l=12.9u
xdummy_18 vss vss cap_cmim w=12.9u l=12.9u
xdummy_19 vss vss cap_cmim w=12.9u l=12.9u
xdummy_20 vss vss cap_cmim w=12.9u l=12.9u
.ends densh_caparray
