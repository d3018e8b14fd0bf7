# Listed misses

A unit test that fails stays in the suite and is listed here; the runner counts it as a listed miss and does not fail on it. A listed test that passes fails the run until its row is removed.

| test | what it shows | since |
|---|---|---|
