# Per-corner slack report of the flow

The flow's own metrics give one worst setup and one worst hold slack over both corners, so the flow bench adds a report of its own, written in the final report step through POST_FINAL_REPORT_TCL. The first version called `report_worst_slack -corner slow`. The OpenROAD installed here has replaced corners by scenes, rejected the option (STA-0562) and stopped the final step, so the whole flow failed after a clean route.

The report now comes from `report_checks -path_delay max|min -scenes CORNER -format slack_only`, one table of path groups for each corner and check, and `scripts/flow.py` takes the least slack over groups and corners. It also compares that least slack with the final metrics (`finish__timing__setup__ws` and `finish__timing__hold__ws`) and fails if they differ by more than 1 ps, so a report that misses a corner or a path group cannot pass unnoticed.
