# Linearity at the searched code: the stretch row read at code 32 only

**Seen.** The dc bench reads `linearity` and `linearity_stretch` (0.5 % FS) at trim code 32 with the half cell
off, where they hold at every corner and end (at most 0.458 % FS, CI run of fec7c9f with the crossings run, all
four blocks extracted). In use the front end sits at the code the power-up search reaches, which at slow process
and 0 °C is above 32, with the half cell on. A review of the datasheet, outside the project's runs, read the
deviation there above 0.5 % FS. No bench of the project reads it at the searched code. The own row
`linearity_codes` (same bench, codes 3 and 60) reads 0.78 to 0.84 % FS at tt and 1.259 % FS at ss, code 3, in
the same CI run: the deviation grows away from code 32 in both directions.

**Cause.** The DAC's sink at the input node adds to the photocurrent and I_fix in the input branch, so the code
moves the range of branch current, and of the mirror's and triode pair's operating points, over which 0 to
20 uA is swept. The fit at code 32 sees one such range. Which device sets the bend at the searched code was not
simulated.

**Fix.** None built. The binding 1.5 % rows hold (`linearity`, `linearity_codes`); the stretch row's miss in use
stands in `signoff/pending` (`linearity_stretch_searched`), and the datasheet states both figures at code 32.
