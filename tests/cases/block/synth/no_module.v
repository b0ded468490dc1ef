// Case: no module

// The netlist was cut before its module.
