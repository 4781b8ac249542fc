# Register writes after reset

The register block runs on the synchronised reset, which is released on the second clk edge after rst_n rises. In the first logic bench run a DIVIDE write on the first edge after rst_n rose was lost, so the cases meant for N = 10, 12 and 14 calibrated at N = 16 (logic bench, Icarus). We keep the synchroniser, because an asynchronous release can leave the sequencer's flops in different states, and document that a write needs at least two edges after rst_n rises. The testbench now waits three edges before its first write.

Such a write is still dropped, but STATUS now tells when writes are taken. STATUS[2] (ready) reads the synchronised reset itself, so it reads 0 until the second clk edge after rst_n rises and 1 from then on. A write presented in the cycle where ready reads 1 is taken on the next edge. The logic bench's first_write_after_reset case presents a DIVIDE write on the first edge, reads ready = 0 then and DIVIDE = 3 after it, then writes again once ready reads 1, reads DIVIDE = 0 and locks at N = 10 (logic bench, Icarus).
