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

## Macro and benches

- The idle-current bench stopped on its first run with an error from a nodeset line. The
  nodesets named nodes of the core by a path that the bench's own instance did not have.
  They now live in benches/nodeset.spice under the xdut.xcore path that every macro bench
  uses, and the function, psrr, thd and trim decks include that one file.
- The operating point of the whole macro did not converge from zero in some modes, and
  ngspice then fell back to a transient operating point. The nodesets on the bias, AGND
  and conveyor nodes bring it to the right state by Newton iteration alone.
- The control block latched NEG2 high with the pin grounded. An internal net was named
  neg2, and ngspice folds case, so it joined the pin and drove it through its own buffer.
  Internal nets of the control block no longer reuse a port name in any case.
- Vectors made in a .control block were lost after the next analysis changed the current
  plot, and a parameter set by .param was not visible there as a vector. The benches
  compute each figure right after its own analysis and pass values with alterparam.
- The start-up settling time came out as -0.0 us or as a long float. It is now clamped
  at 0 and rounded up to the 0.1 us step.
- The trim search failed on two of ten mismatch samples with 'singular matrix' at one
  extreme code. ngspice printed the warning on its first Newton step after a reset and
  then converged by gmin stepping. The simulator wrapper now counts a singular matrix as
  an error only when no gmin or source stepping completes within the same command.
- The band-stop notch check failed to run at ss_cold, with fewer than 3 points within 5%
  of f0. The sweep had 50 points a decade, which is two points in that window when f0
  falls between them. The band-stop sweep now has 200 points a decade.
- The Q trim ran out of code at ff_hot (Q 1.973 at code 31 against a target of 2.0). The
  typical die trimmed to Q code 18 rather than 15, because the conveyors and the bank
  parasitics leave the macro's Q about 5% below the ideal ratio of R1 to R2. The fixed
  part of the R1 bank went from 86 to 92 units, which moves every corner down by three
  codes.

## Conveyor

- The plan asks for each conveyor pole at 150 MHz or more at ss_cold. gamma (IZ over IX)
  does not roll off there: its magnitude rises, and leaves its low-frequency value by
  3 dB near 99 MHz at ss_cold (dvcc bench, schematic). Its phase at 1 MHz is a lead,
  equal to a pole at -143 MHz. A lead in the filter loop lowers Q a little rather than
  raising it, and the Q bank centring takes it up. The rise is recorded at every corner
  and left as it is in this first cut.
