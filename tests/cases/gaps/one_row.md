# Figures and features not yet met

| what | target | measured now | where measured |
|---|---|---|---|
| a figure | met | not met | nowhere |
