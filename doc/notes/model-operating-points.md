# Operating points of the model's decks at every corner

The kit varactor's charge has a `log(cosh(...))` term of the voltage across it over 0.125 V, which overflows once an iterate puts about 90 V across it. The floating plates and the high-resistance wells of the tuning capacitance leave Newton free to make such a step, and the design review found the lane bench's model part stopping on that overflow in the tap deck at a process corner outside CI's three (T16).

An overflow that ngspice prints in a Newton iteration which it then leaves for source or gmin stepping is not a failure, when that stepping completes. Any other error line, an overflow that no completed stepping follows, or a failed measure still fails the bench. The clock path's noise decks need that rule, because every DC point of the corrector's deck goes through a stepping, and in each of them the half units' varactors (`xheld_half`, `xunit_half`) overflow before it.

The clock decks start from the tuning node and every varactor well (and the varactor's internal node beside it) set by `.nodeset` at the tuning DAC's output for the held code. That level comes from an operating point of the bias and the DAC alone (`tuning`, under 1 CPU s). The same cards in the tap deck made its source stepping fail at ff_n40C_1v89: in the model bench on bd6c421 the tap part took 225 CPU s there, and a scratch run of its transient deck alone took 218 CPU s to the failure, against 14 CPU s for the same deck without the cards. So the tap and lane decks have none and keep their chain of source stepping, then gmin stepping, then the node shunt.

## Skewed corners

A scratch configuration under `build/` adds sf_100C_1v71 (res and cap high) and fs_n40C_1v89 (res and cap low) to the lane's three corners. The model bench was run there as follows (schematic with estimated wire loads, nominal).

At sf_100C_1v71 the model bench trained and ran every deck to its figures, both before these changes (ed90c72) and with them (13c4fc0, whose tap deck still had the cards; the corrector's noise deck then ran on source stepping). Every deck reached its operating point, and no overflow was left unrecovered. The figures, as printed:

| Figure | ed90c72 (former RJ, no cards) | 13c4fc0 |
|---|---|---|
| `training_us` | 13.24 | 13.24 |
| `idle_return_us` | 9.356 | 9.356 |
| `eye_height_mv` | 128.5 | 133.6 |
| `rj_ps` | 4.429 | 1.758 |
| `rj_dcc_ps` |  | 1.738 |
| `rj_clk_cml_ps` |  | 0.2593 |
| `rj_mux_ps` |  | 0.05607 |
| `dj_ps` | 15.7 | 16.54 |
| `eye_ber` | 1e-12 | 1e-12 |
| `noiseless_eye_height_mv` | 158.6 | 158.6 |
| `noiseless_eye_width_ui` | 0.8438 | 0.8438 |
| `duty_mismatch_ps` | -31.39 | -33.09 |
| `tap_spacing_pre_main_ps` | 540 | 540 |
| `tap_spacing_main_post_ps` | 528 | 528 |
| `dll_applied` | 39.5 | 39.5 |
| `dcc_applied` | 28.5 | 28.5 |
| `dcc_bank` |  | 4 |
| `tap_pre_mv_per_unit` | -23.92 | -23.92 |
| `tap_main_mv_per_unit` | 25.43 | 25.43 |
| `tap_post_mv_per_unit` | -24.34 | -24.34 |
| `dll_loop_cpu_seconds` | 106.7 | 129.2 |
| `comparator_cpu_seconds` | 25.45 | 29.08 |
| `training_dll_cpu_seconds` | 1.84 | 2.15 |
| `duty_loop_cpu_seconds` | 165.5 | 182.1 |
| `training_cpu_seconds` | 2.92 | 2.18 |
| `taps_cpu_seconds` | 13 | 13.82 |
| `clock_cpu_seconds` | 196.6 | 264.1 |
| `eye_model_cpu_seconds` | 9.83 | 11.97 |
| `model_cpu_seconds` | 521.8 | 634.6 |
| `cpu_seconds` | 523.6 | 636.6 |

At fs_n40C_1v89 the model bench on ed90c72 stopped after training, before any block deck: the duty loop's phase codes reached the rail (flags 0x08, `dcc_rail`), and ready stayed low for the 40 us watched (cold codes: delay 44.5, duty 30.5). It printed `training_us` 40 (the span watched, a lower bound), `training_ready` 0, `training_flags` 8 and `cpu_seconds` 362.1. The model bench on f7b38ee stopped in the same place with the same figures and `cpu_seconds` 281.9. None of the changes here reaches the training, and the offset bank that the sequencer is to step from such a rail is not in the logic yet, so the block decks were not reached at that corner.

## After the offset bank and the settled corrector wells

The same scratch configuration was run again on the merged tree (8a640ed, schematic, nominal), with
the logic's offset bank and the duty decks that start the corrector's wells settled. Both skewed
corners then trained and ran every deck to its figures:

| Figure | sf_100C_1v71 | fs_n40C_1v89 |
|---|---|---|
| `training_us` | 13.36 | 13.24 |
| `eye_height_mv` | 135.6 | 112.3 |
| `rj_ps` (corrector, buffer, mux) | 1.729 (1.709, 0.2592, 0.05591) | 1.499 (1.491, 0.1507, 0.0326) |
| `dj_ps` | 5.458 | 2.015 |
| `dll_applied`, `dcc_applied`, `dcc_bank` | 41.5, 23.5, 4 | 43, 27.5, 4 |
| `model_cpu_seconds` | 726 | 789.4 |
