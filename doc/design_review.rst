=====================================================
OLACOUNT design review: findings and the runs that answer them
=====================================================

1. Scope
========

The findings DR1 to DR8 come from the review of the plan, DR9 to DR17 from
the review of the first cut, C1 and C2 from the second review of the plan,
DR18 to DR26 from the review of the built pixel, and DR27 to DR31 from the
review of the array plan. Each row gives the failing case, its severity
(high: a locked row or the counting function fails; medium: a budget or a
corner case fails; low: a margin), the fix or the reason for none, the run
that covers it and its result.

Every figure is from `make test` on 2026-12-21 (the run that `doc/figures.md`
and the README quote) unless another run is named. In that run the pixel is
its drawn tile extracted whole; the core's own rows simulate the extracted
core alone, and each block's own row the extracted block alone. A slip named
in a row was applied to a scratch copy of the project, never to the product.

2. Findings
===========

The table below holds every finding with its answer.

.. list-table::
   :header-rows: 1
   :widths: 10 18 6 22 20 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Run
     - Result
@ROWS@

3. Budgets moved or missed
==========================

The following budgets of the architecture were moved or are missed, with
every locked row and every row of the project's own still met.

.. list-table::
   :header-rows: 1
   :widths: 18 18 24 40

   * - Budget
     - Plan
     - As built
     - Reason
@BUDGETS@
