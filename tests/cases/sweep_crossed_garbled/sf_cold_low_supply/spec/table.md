| Row | Limit | Worst | Status |
|---|---|---|---|
| photodiode current to slicer input, top code | at least 68 | 66.912 | missed |
