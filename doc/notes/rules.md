# Own rule script (LU.b and wide-line spacing)

`layout/rules.py` measures two of the kit's rules on every drawn layout, independently of the kit's KLayout deck. It
runs on the machine's KLayout Python (`$PYTHON_EXE layout/rules.py build/gds/*.gds`, or `make rules`, which
`make build` runs after the GDS is drawn). It prints one line per violation and a verdict per file.

| exit | meaning |
|---|---|
| 0 | every file clean |
| 1 | at least one violation |
| 2 | a file is missing, unreadable or holds no cell (never a pass) |

## LU.b

N+ and ties are derived as the kit's deck derives them. N+ is Activ (1/0) not covered by pSD (14/0) or the nSD
block (7/21), a substrate tie is Activ under pSD, and both count only where there is p-well, which is everywhere
outside NWell (31/0) and the PWell block (46/21). The ties are grown by a 64-sided polygon inscribed in a 20 um
circle, and N+ less that region must be empty. The kit's deck instead asks only that an N+ area touch the grown ties,
so an area that merely reaches into the zone passes there and fails here (test case `lub_touching`).

## Wide-line spacing

| rule | metal | line wider than | parallel run above | space at least |
|---|---|---|---|---|
| M1.e | Metal1 (8/0) | 0.30 um | 1 um | 0.22 um |
| M1.f | Metal1 | 10 um | 10 um | 0.60 um |
| Mn.e | Metal2 to Metal5 (10/0, 30/0, 50/0, 67/0) | 0.39 um | 1 um | 0.24 um |
| Mn.f | Metal2 to Metal5 | 10 um | 10 um | 0.60 um |
| TM2.bR | TopMetal2 (134/0) | 5 um | 50 um | 5 um |

The wide part of a metal is what survives shrinking by half the width and growing back, and every edge of the metal
facing it closer than the space over a projection longer than the run is a violation. The check is unshielded: with
shielding, KLayout hides the space between two lines that are both wide, because each line's own copy in the wide
layer stands in the way.

## Tests

`tests/test_rules.py` (under `make test`) has `tests/cases/make_rule_cases.py` write 92 small layouts into a
temporary folder: clean cases, cases just inside and just outside every rule (space, width and run each at the limit
and 10 nm past it, partial overlaps, a diagonal tie distance of 19.9 and 20.2 um), each also mirrored so that wide
and narrow or long and short lines are seen in both orders. A missing file, an empty file, a text file and a
truncated GDS must fail. The tests run the script through `$PYTHON_EXE` and fail when it is not set.
