# PFD: wide window figures do not hold on a steady error

## 1. Failure

The model fit reads the wide window on alternating set errors of ±150 to ±450 ps, with div driven from a stretched tap train, and the datasheet gave its figures (0.30 ns at tt and ss, 0.20 ns at ff) as the window. A study on the schematic pfd with its charge_pump, bias and divider, ref through the clock's reference buffer, vctrl held at 0.9 V and one error held for eight cycles, left wide low well beyond those figures at tt on both signs. Its deck is not kept in the project.

## 2. Cause

The fit's error changes sign and size every cycle and its div comes from a stretched tap train, while the study held one error steady with div from the divider. Which of these moves the flag has not been read from the waveforms.

## 3. Status

The figures are withdrawn from the datasheet and the pending list, and budget_pfd_wide stands with no figure until a bench characterises the window on steady errors. The model still takes the fit's window for its lock and loss counters.
