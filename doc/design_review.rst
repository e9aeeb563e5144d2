Lirsam: design review table
===========================

The one table of every finding made on Lirsam: the review of the plan (R1-R6), the cases of the
second review of the plan (C1-C3), the review of the first cut (R7-R12) and the review of the plan
for the drawn column, the model and the tester (R13-R17). The findings themselves are in the
document "Lirsam: design review of the plan"; each row here gives the case, its severity, the fix
(or the reason for none), the test or run that answers it, and its latest result with the run that
made it.

Runs named below:

- **CI**: @CI_RUN@
- **hand**: single benches run with ``signoff sim signoff/lirsam.toml BENCH --corner C`` while
  designing, on the tree named with the figure.

Severity: *bug* (the macro does the wrong thing), *risk* (a binding row or a margin at risk),
*cost* (CI time), *test* (a check that could not see a fault), *open* (an item hidden from the
pending list).

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 22 20 30

   * - id
     - case
     - severity
     - fix, or why none
     - test or run
     - latest result
@ROWS@
