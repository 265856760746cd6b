# The SDC that the flow writes after the tree leaves out the derate, so global
# routing's repair gets it here again.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
