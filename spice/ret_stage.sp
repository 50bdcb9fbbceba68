* ============================================================================
* ret_stage.sp  pin return inverter on the core supply
* ============================================================================
* Thick oxide, because its gate sees the full pin swing. The gate sits behind
* a series resistor and a secondary clamp, to vddio and to vss only, since a
* clamp to vdd would conduct whenever the pin is high.

.subckt ret_stage pad ret vdd vddio vss

* ----------------------------------------------------------------------------
* Gate protection
* ----------------------------------------------------------------------------
xr_in     pad gate vss rppd w=2.00u l=4.00u    $ about 0.5 kohm, wide for the ESD pulse current

* Grounded-gate clamps, whose drain junctions take the residue past the
* resistor. The kit's antenna diodes were tried first. Their models are for
* reverse bias only and stalled the transient solver.
xclamp_n  gate vss   vss   vss   sg13_hv_nmos w=5.00u l=0.45u ng=1
xclamp_p  gate vddio vddio vddio sg13_hv_pmos w=5.00u l=0.40u ng=1

* ----------------------------------------------------------------------------
* Inverter
* ----------------------------------------------------------------------------
* The pmos turns on only in the last 0.6 V of the pin's fall and has at
* most vdd of gate drive, so it is wide. Beyond 24 um its own drain loaded
* ret as much as it sped it, and 6 um fingers halve that drain.
* The nmos is kept weak on purpose. It turns on at the foot of the rising
* pin, and a weak one needs the pin's further rise to pull ret down, so a
* slow pin rise still reaches the ring. With 4 um the share of the period
* fell to 19 % at tt, but a pull-up of 7 fingers moved the period 2.8 %
* instead of 5.5 %.
xret_p  ret gate vdd vdd sg13_hv_pmos w=24.00u l=0.40u ng=4   $ 6 um fingers
xret_n  ret gate vss vss sg13_hv_nmos w=1.00u  l=0.45u ng=1
cw_gate gate vss 1f
.ends ret_stage
