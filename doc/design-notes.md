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
