# Design notes

Each design failure met while building Gunbiq, with its cause and the fix.

## Test harness

- The first function run of the test stand-ins gave the same response in all five modes. The
  ngspice voltage-controlled switch used for a stand-in gate passes almost nothing in AC
  analysis, whatever its state. The stand-ins (kept outside the repository) now use a
  conductance set by the gate level, and no switch model is used anywhere in the macro.
- The trim search stopped at once with 'no circuit loaded'. Options given to a shared
  ngspice before a deck is loaded are refused. The options now come from the sign-off
  header inside the deck.

## DVCC+ cell

- The macro output noise was 399 uVrms against 200 (noise bench, tt, schematic). Nearly all of it
  was the 1/f noise current of the X-stage driver and its Z copy (XMNX, XMNZ), then of their PMOS
  sources. The X loop holds IX, so node a moves to cancel each X-stage device's noise and
  carries it into the Z copy, where R2 turns it into filter noise. The input-referred noise at
  100 kHz hid this. The drivers and the PMOS sources are now degenerated with rppd, the X stage
  runs at 40 uA, and the spare current goes to 16 uA tails. The noise bench now reads
  158.7 uVrms (tt, schematic). The dvcc testbench prints the Z current noise (inz_1k_pa, inz_na)
  so that you can see this term directly.
- Note that the X stage has no headroom to spare at X = 0.51 V. The driver and its cascode
  keep about 25 mV above VDSAT each, so check them at 3.0 V before you make XRNX longer.
- With the degenerated driver and the wider input pairs, the X follower overshot by 50% on a
  20 mV step (step bench, tt, schematic). The degeneration lowers the driver's
  transconductance, so the 25 fF Miller capacitor no longer split the node-a and X poles.
  The Miller capacitor is now 100 fF with the same 20 kohm zero resistor. The overshoot is
  0.06% at tt, 0% at ss_cold and 2.7% at ff_hot (a 0.5 us step run of the step bench's
  DVCC+ follower, schematic). The alpha and beta poles stay near 200 MHz at ss_cold, while
  gamma's phase lead grows to an equivalent -56 MHz, because the Miller current leaves X
  without reaching Z. The lead and the alpha and beta lags nearly cancel in the filter loop.
