# Preset step left on a stale comparison

A training whose CTRL write also changed the preset (P3 to P2) left the PRESET step after one
cycle, while the driver units were still 0/22/10. The walk to 3/21/8 ended three cycles into the
trim. It showed in a trace of the smoke test, which did not check it at the time.

The cause is the pipeline in front of the step. The target units are registered from the
selected preset, and `loaded` is a registered comparison of the units with that target, so in
the first PRESET cycle `loaded` still compared the units with the old preset.

The step now takes `loaded` from its second cycle on. A load without moves takes 2 cycles, and
P3 to P2 (three moves) takes 5. The smoke test now fails when the trim starts before the units
equal the target, and with the old condition it reports two failures.
