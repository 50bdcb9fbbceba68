The model bench simulated an unloaded pin
=========================================

The first model bench built its decks with Tcl's `subst -nocommands`, so the
lines that were to insert the pin and return loads (2 pF, the pad diodes,
ret_stage and the counter's first flip-flop) stayed in the decks as the
literal text `[load 1]`, which ngspice ignored without an error. Every block
delay and the transistor path were therefore measured into an open pin. At
typical the model and that path agreed to 1.3 %, so the row passed, and the
fault showed only when the planted weak output PMOS gave an out_stage delay
of 33 ps at ss, 105 C.

The loads are now put in after the substitution, and the bench stops if a
placeholder is left. With the load in place the sum of the blocks fell 10 %
short of the path on the falling edge at ss, 105 C, because the core was
driven by ideal 100 ps edges and out_stage by ideal gate ramps that lost the
Miller plateau of the slow `ng` edge. The core is now driven by ramps with
the 20 to 80 % times that in_buf gives under the core's load, and out_stage
is measured behind its own pre-driver. The sign-off run gives errors of
-1.2 % to -5.0 % at the five corners.
