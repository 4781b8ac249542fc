# ngspice control-block constant

In an ngspice control block `c` is a built-in constant, so `let c = ...` silently gives a vector with another name (const.c). We avoid one-letter vector names in control blocks.
