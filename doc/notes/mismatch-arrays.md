# Mismatch of arrayed devices

The kit's devices are subcircuits whose mismatch terms are divided by sqrt(w l mult). The instance
multiplier `m` copies the device's currents but not its mismatch draw, so an instance with `m=12`
and no `mult` behaves as twelve devices that share one draw at the sigma of a single device. That
overstates the array's mismatch by sqrt(12). It came to light in the duty corrector under
mismatch (see the note on the duty loop's mismatch samples), where the tails (m=12, 3, 2 and 4)
and the held bank of units carried one draw each.

Every kit device that has a `mult` parameter and an `m` above one now carries `mult` equal to `m`,
so its draw is that of the array's average. The varactor's subcircuit takes no `mult` and keeps
its `m` alone. Nominal runs are unchanged, since `mult` enters only the mismatch terms.
