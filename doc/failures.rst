==========================
virbiq design failure log
==========================

Each entry gives what failed, its cause and its fix, in the order met.

1 Kit MOS written as M devices
==============================

The first core netlists did not load in ngspice ("could not find a valid
modelname"). The kit's sg13_hv_nmos and sg13_hv_pmos are subcircuits, so an
instance named with M finds no model. Every MOS is now an X instance.

2 Tuning cascodes off in the first exploration run
==================================================

The first operating point of the core showed no output current and the
state nodes near ground. The replica leg that sets the tuning cascode gate
(vct) was not fed by its copy of I, so vct sat at 0 V and the source
transistors of INT1 and INT2 had no collector current. The replica leg is
fed from the DAC's irep output, joined to vct.

3 Bench figures lost between analyses
=====================================

The ratio and noise benches printed nothing for f3db_ratio and
in_noise_na. ngspice keeps a measure's result as a vector of the plot in
which it ran, so a later analysis no longer sees it by name. Each such
result is now carried to the next analysis in a control variable.

4 No input vector for the THD reading
=====================================

The tran bench wrote no data file, because the current of an independent
current source is not a vector in ngspice. The bench writes the known input
tone from the time vector instead.
