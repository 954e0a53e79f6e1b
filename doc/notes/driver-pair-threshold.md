# Driver pair threshold

The first driver had nfet_01v8 steering pairs. Their common source sat near 0.6 V at tt, and the body effect raised the threshold to about 0.75 V, so the conducting device needed 1.1 V of gate-source voltage for the 16 mA of P0. The pre-driver then gave 0.53 Vppd differential, which left the off device conducting, and the pad launched 0.61 Vppd into the bench load instead of the 0.79 Vppd that 16 mA into 25 ohm gives.

The steering pairs of the driver and the output pair of the pre-driver are now nfet_01v8_lvt, and the pre-driver output swing is about 0.7 V. At tt the launch is 0.79 Vppd, within 0.4 % of the tail current times the load.
