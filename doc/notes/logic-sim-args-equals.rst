Plusarg with "=" in a d_cosim model
===================================

Passing the log name as "+log=NAME" in the sim_args of the d_cosim .model line made ngspice stop
with "Undefined parameter" and a fatal error. The netlist parser reads "=" inside the quoted
string as a parameter assignment.

The wrapper takes its log name from the LOG_FILE parameter, set with iverilog -P, and also accepts
the plusarg in the form "+log+NAME", which contains no "=".
