# Results-table test

Text above the table stays as written.

<!-- results: written by doc/results.tcl -->
old table
<!-- end of results -->

Text below the table stays as written.
