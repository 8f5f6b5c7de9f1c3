# Open figures

The one list of figures not yet met. CI prints it at the end of every run. A test whose
figure has a row here is an expected failure (strict) that names the row; no other test
is skipped or expected to fail, and no release is cut while a row stands. When a row's
figure is met, its test passes unexpectedly and fails the run until the row is removed.

| figure | target | measured | what blocks it |
|---|---|---|---|
