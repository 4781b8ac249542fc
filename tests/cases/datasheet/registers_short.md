# Logic

## Registers

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | FRAC_LO | [7:0] F[7:0] | 0 |
| 1 | FRAC_HI | [7:0] F[15:8] | 0 |

## Sequence
