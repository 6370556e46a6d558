# Design review: findings, their tests and results

The project's review table. Each finding of the design review (R1-R9) and of the second
review (cases 1-5, doc/design_review.rst) has a test or a recorded run. "Full run" is the
sign-off run `signoff run signoff/kawvo.toml` of RUN_ID, on the schematic netlists (no block
is drawn yet); its figures are in build/signoff/kawvo/report.json of that run and are not
committed. The recorded runs outside CI were made with `signoff sim signoff/kawvo.toml
BENCH --corner C`.

| finding | test or run | result | run |
|---|---|---|---|
REVIEW_ROWS
