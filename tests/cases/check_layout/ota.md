# Layout check of a small case

## Guard rings

| ring | kind | box (um) | inside (um) | transistors |
|---|---|---|---|---|
| 1 | ptap | (0.00,0.00;10.00,10.00) | (0.78,0.78;9.22,9.22) | 2 |

## LU.b

```
LU.b case.gds: 2 N+ shapes outside NWell, 1 substrate ties
LU.b pass, limit 20.000 um, margin 15.500 um
```

## Wide-metal space

```
layer      rule    wider (um)  run (um)  needed (um)  least (um)     margin (um)  place (um)
Metal1     M1.e    0.30        1.00      0.22         0.60           +0.380       (1.00,1.00;2.00,3.00)
```

## Verdict

check-layout: PASS, 0 misses in case.gds
