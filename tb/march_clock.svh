// March C- controller clock of the testbenches

// Period of the controller's clock, ns. The controller's own sequence is in periods; the
// testbenches, the pin monitor and analysis/screen_macro.py take this value.
`define MARCH_PERIOD_NS 1000.0
