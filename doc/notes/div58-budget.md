# Divide-by-5-to-8 device budget

Selecting the feedback taps with full complementary TSPC flops needed 44 to 50 devices against a budget of 40. Four inverting TSPC bits also form a loop that does not invert, so the inverse of bit 4 exists on no node.

- Fix: ratioed sample stages with one NMOS for each input, and one clocked footer shared by the four evaluate stages. The next bits' sample nodes give the inverses of bits 1 and 2, and the output inverter gives the inverse of bit 4. The counter is 38 devices.
- Cost: the ratioed nodes rest at 0.09 to 0.25 V while the clock is low and draw about 20 µW in all.
