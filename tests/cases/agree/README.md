# Co-simulation start logs

These are ngspice-45 outputs of the agree deck at tt, with stdout and stderr in
one file. The runs with a missing or garbled image hung after their last line
and were stopped from outside.

| file | run |
|---|---|
| cosim_started.log | the logic image linked as `sar_cosim.vvp`, a whole run |
| cosim_missing.log | sim_args naming `./no_such.vvp`, which does not exist |
| cosim_garbled.log | sim_args naming a file that holds one line of text |
| cosim_cut.log | the first ten lines of cosim_started.log, ending before the transient starts |
