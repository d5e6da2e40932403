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
