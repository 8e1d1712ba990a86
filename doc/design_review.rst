Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each finding
below has a failing case, a fix and the test or run that covers it. A second review of the
plan added cases S1 and S2. Status is that of the runs named in the last column, at the
date of the last commit that touched this table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
STATUS_ROWS
