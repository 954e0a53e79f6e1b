# Duty bench: the pad window

The duty bench reads the even/odd UI mismatch of a 1010 pattern at the pad from the last nine
zero crossings before each code change. The window was nine unit intervals long, so it held nine
crossings only when the crossings happened to line up with its ends. At ss_100C_1v71 and in the
typical mismatch samples the bench stopped with `only 8 pad crossings between 1.50 and 6.00 ns,
9 needed`, while at tt it had found nine. The window was first made eleven unit intervals long, two more than the crossings it needs,
which served at tt. At ss the next run still found only eight crossings between 1.0 and 6.0 ns,
because the pattern reaches the pad 2.18 ns after the start (the first crossing), so a 6 ns hold
leaves only 3.8 ns of toggling. Each code is now held for 8 ns, which leaves 5.8 ns, and the
mismatch is still taken from the last nine crossings before the code changes.

Each code now runs from its own operating point instead of following the mid code in one run,
because the corrector's unit wells and mirror gates take tens of ns to follow a code change (see
the corrector's design note), and a held code read 5 ns after the change was not the settled
one. Each run lasts 6.5 ns and the mismatch is taken from the last seven crossings, in a window
of eight unit intervals from 2.5 ns on, which leaves the pattern's late start at ss outside it.
