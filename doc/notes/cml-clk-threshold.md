# CML clock buffer: duty offset from the input threshold

The buffer turns the CMOS clock into a true and a complementary gate drive for one current-steering
pair. With the usual PMOS of twice the NMOS width in the first inverters, their threshold sat below
half the supply, and at tt the CML clock had 515 ps of high time from a 504 ps CMOS input.
Resizing the transmission gate or the second inverter moved it by less than 3 ps.

We set the PMOS of the first inverters to 2.7 times the NMOS width. The CML high time is then
within 1.2 ps of the CMOS input at tt, 7 ps below it at ss_100C_1v71 and 2.4 ps above it at
ff_n40C_1v89.
