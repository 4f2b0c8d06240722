# Review table

The project's own table of the findings of "Tacora: design review of the plan" (DR1 to DR8) and of the
cases of the second review of the plan (issue 4, cases 1 and 2). For each: what was built, what shows it
(bench and figure, or run), the figure, the run that made it, and its status.

Runs: **R1** is `signoff run signoff/tacora.toml` on this commit, on the development machine, 2026-12-24
(schematic netlists, corners tt, slow_cold, fast_hot; its report is build/signoff/tacora/report.json, not
committed). Figures marked *scratch* come from a helper's trial deck outside the project (named in
docs/failures.md); they are not rerun by CI and are listed only until a project bench shows the same.

| Finding | Built | Shown by | Figure | Run | Status |
|---|---|---|---|---|---|
DR_ROWS
