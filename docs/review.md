# Review table: the design-review findings and what answers them

The findings R1–R12 are those of the plan's design review (the specification's
`design-review.md`); R13–R15 are the cases of a second review of the plan.
"Result at tt" is from the run named, on the schematic with estimated wire
loads; the corners follow in the next step. A finding whose run is not built
yet says so.

| finding | what was built | run or test that answers it | result at tt |
|---|---|---|---|
RESULT_ROWS
