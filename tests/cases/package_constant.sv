package sample_pkg;
  parameter int unsigned TrimConstant = 1234;  // a known value
  parameter int unsigned Garbled = 12x4;
endpackage
