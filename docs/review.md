# docslice design review table

The plan was reviewed before any circuit existed (findings DR1 to DR7), and a
second review of the plan added three cases (R2.1 to R2.3). Each row gives
the failing case, its severity, the fix, and the test or run that covers it.
The state is that of the schematic at the runs named, which are listed with
their figures in `signoff/pending` where a row is still open.

| id | failing case | severity | fix | covered by | state |
|---|---|---|---|---|---|
REVIEW_ROWS
