The model bench's operating point failed under planted faults
==============================================================

After in_buf was widened, the in_buf deck of the model bench failed its
operating point at tt under the planted fault weak_pullup, through gmin and
source stepping, on the pin's ESD diode. The fault run then gave no value,
and the fault counted as not caught for the wrong reason. ngspice's
noopiter mended that deck but broke the path deck of the same run. A gmin
of 10 pS mended both, and in the next CI run the pulse deck failed the same
way at tt under pullup_width_per_finger, where the plain options and a
gmin of 100 pS both converged.

The operating point of these decks, with up to six pins and their ESD
diodes, is marginal, and which option set converges changes with small
changes of the circuit. Each deck now tries four option sets in turn (the
plain 1000 iterations a gmin step, gmin of 10 pS, gmin of 100 pS, and
noopiter), keeps the first whose operating point converges, and leaves the
logs of the others beside it. Any other failure of ngspice still ends the
bench.
