Design notes
============

Each entry is a design failure met while building the macro, with its cause and the fix that was made.

Simulation set-up
-----------------

- The output network's series resistors did not evaluate, because ``pi`` is not a parameter in the compatibility mode that the kit's models select. The network now writes 2 pi as a number.
- A carrier run of the whole circuit took over ten minutes. About 70 s went into subcircuit and parameter expansion of the kit's device models, half of it for the decoder's standard cells, and each time point cost about 36 ms. The core of the macro is now a subcircuit of its own (scpa_core), so the trim runs, whose enables are static, simulate it without the decoder, and the carrier runs with a 2 ps maximum step.
