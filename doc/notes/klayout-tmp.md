# KLayout runs that start together

**Seen.** A clean-clone `.ci/run` failed in the faults of `tr_trimdac`: the build of `trimdac_drain_tie` stopped
with `FileNotFoundError: /tmp/bondpad_code_pre.py` from the kit's PCell library, and then the layout script
reported that the kit has no PCell `nmos`. Sixteen concurrent runs of `layout/tr_core.py` with the shared
temporary folder failed 3 and 6 times in two rounds.

**Cause.** When the library `SG13_dev` loads, it writes each PCell module, preprocessed, to
`tempfile.gettempdir()/<module>_pre.py`, imports it and deletes it. Two KLayout processes that load the library at
the same moment (the two fault builds of one configuration, the configurations' own builds, and the sign-off's
KLayout runs beside them) write, import and delete the same file, and one of them finds it gone.

**Fix.** Every KLayout run of the project gets its own temporary folder, made by `mktemp -d`, passed as `TMPDIR`
and removed afterwards (`private_tmp` in the Makefile: the rule that draws a block, the rule script and the PNG
target). The fault builds call `make gds`, so they take the same path. With a private `TMPDIR` per run, 32
concurrent runs of `layout/tr_core.py` had no failure.
