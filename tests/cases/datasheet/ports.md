# Part

## Top-level ports

| Port | Direction | Function |
|---|---|---|
| ref | in | reference |
| band1 .. band0 | in | band |
| vdd, vss | supply | 0.7 V |
