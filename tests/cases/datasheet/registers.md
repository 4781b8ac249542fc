# Logic

## Registers

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | DIVIDE | [1:0] nsel | 3 |
| 1 | BAND | [3:0] band | 0 |

## Sequence
