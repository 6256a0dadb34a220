Design review
=============

The plan of buktick was reviewed before any circuit existed, and a second reading of the revised
plan found four more cases. This table keeps every finding in the project's terms, with the case
that fails, its severity, the fix or the reason for none, and the run that covers it. Figures name
the run that produced them; a figure written as "not run" has no run behind it yet.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covering run and figure
R_ROWS

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 52

   * - case
     - failing case
     - state
     - what was done and the run that shows it
S_ROWS
