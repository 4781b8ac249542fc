// Constants shared by the control logic and the loop design scripts.
`timescale 1ns / 1ps

package eislock_pkg;

  // CALIBRATION
  // The loop scripts read TrimConstant from this line, so keep it on one line as written.
  parameter int unsigned TrimConstant = 2570;  // code = round(K / dC) - 16
  parameter int unsigned BandWindow = 64;      // reference cycles a band count
  parameter int unsigned TrimWindow = 256;     // reference cycles a trim count
  parameter int unsigned SettleCycles = 16;    // after each preset change
  parameter int unsigned BiasCycles = 64;      // from enable to the first count

endpackage
