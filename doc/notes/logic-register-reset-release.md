# Register writes after reset

The register block runs on the synchronised reset, which is released on the second clk edge after rst_n rises. In the first logic bench run a DIVIDE write on the first edge after rst_n rose was lost, so the cases meant for N = 10, 12 and 14 calibrated at N = 16 (logic bench, Icarus). We keep the synchroniser, because an asynchronous release can leave the sequencer's flops in different states, and document that a write needs at least two edges after rst_n rises. The testbench now waits three edges before its first write.
