Design review of MagazineSRAM
=============================

The plan was reviewed three times: once before design work (findings R1 to R14), once more
by a second reading of the plan (cases S1 to S4), and once on the first landed macro
(findings V1 to V9). This table holds every finding with its failing case, its severity,
the fix (or the reason for none) and the test or run that covers it. Figures name the run
that made them; "CI" is the last whole ``.ci/run``, whose table is in the README.

Severity: *high* means a wrong read or write, a lost cell or a missed binding row;
*medium* means a weaker margin or a figure that cannot be trusted; *low* means cost or form.

.. list-table::
   :header-rows: 1
   :widths: 6 28 6 30 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and state
@ROWS@
