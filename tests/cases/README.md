# Test cases

| file | contents |
|---|---|
| codes.csv | 2000 conversions over 0.5 to 1.5 periods in the model bench's format, from an ideal quantizer whose code 30 starts 0.25 LSB early. Written by `python3 tests/synthetic.py`; tests/test_linearity.py checks that it is still the generator's output. |
| flow/ | typed-in excerpts of the stock flow's reports for one run: the route's DRC report and metrics, and the timing report of flow/timing.tcl at the slow and fast corners. tests/test_flow.py reads them and edits copies of them. |
