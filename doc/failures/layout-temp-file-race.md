# Fault copies drawing integ1 at once

CI on commit 6210b75 failed its faults check after 1867 s, where a CI run of 2f4ee59 (the same
code; the later commits change documentation only) had passed. A run of `.ci/run` on a fresh clone
of 6210b75, with a bare environment (`env -i` with PATH, PDK_ROOT, PDK, PYTHON_EXE, FLOW_HOME, LANG,
CI=true and an empty HOME), failed the same way after 1900 s: the spec check ended OPEN in 1862 s,
and the build of fault `interlock_delay_long_l` (`make netlists layout`) stopped in
`layout/integ1.py` with

    FileNotFoundError: [Errno 2] No such file or directory: '/tmp/via_stack_code_pre.py'

signoff builds the fault copies side by side, and both `interlock_delay_long_l` and
`ota_miller_cap_tenth` draw integ1. On import, the kit's KLayout cell library (`sg13g2_pycell_lib`)
writes each cell module that it preprocesses to one fixed name in the temporary folder
(`<module>_pre.py`), loads it and removes it. Two drawings that start together remove each other's
file. Whether they meet depends on timing alone, which is why one CI run passed and the next failed.

With the earlier build, eight clean copies drawing integ1 at once, three times over, lost 8 of the
24 drawings this way (`via_stack_code_pre.py` or `bondpad_code_pre.py`). A first mend set `TMPDIR`
in the Makefile's rule; the mend kept is in `layout/integ1.py` itself, which imports the library with
`tempfile.tempdir` pointing at a folder of its own (made by `mkdtemp`, removed after the import), so
that every way of running the script is covered. With it the same 24 drawings all went through
(commit e5b00ed, and CI run W of that commit), and the GDS equals the earlier one (KLayout's LayoutDiff; only the file's
date differs).

A run of `.ci/run` with standard input closed (not at /dev/null) stopped in the same import: the
library reads `sys.stdin.encoding`. `.ci/run` now takes its standard input from /dev/null.
