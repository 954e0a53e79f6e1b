# Duty corrector: mid-code offset

The rising edge of the clock starts a reference ramp with a fixed number of capacitors on, so the
mid code leaves the duty unchanged. In the first version the reference stage was driven directly
by the adjustable ramp. Its fast reset edge then followed a slow input, and at tt code 15 added
55 ps of high time instead of none.

We placed a threshold inverter and a driver between the two ramps, so each ramp stage starts from
a sharp edge and each ramp is read by an identical inverter. With 17 reference units on, code 15
gives 506 ps of high time at tt from a 500 ps input.
