Design review
=============

The architecture was reviewed before design work by reading the kit's model cards and by hand
calculation. A second reading of the plan added one case about the nulling device. The table
keeps each finding with its severity, the fix, and the test or run that covers it, with the
figure that run gave. Runs named `signoff sim` were made on the schematic with
`signoff sim signoff/trenva.toml BENCH --corner CORNER`; runs named `signoff run` are the
whole sign-off of signoff/trenva.toml, also on the schematic. pytest cases are in tests/.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 22 30

   * - Finding
     - Failing case
     - Fix
     - Covered by, with its figure
REVIEW_ROWS

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 26 26

   * - Finding
     - Case
     - Fix
     - Covered by
MINOR_ROWS
