# Figures and features not yet met

| what | target | measured now | where measured |
|---|---|---|---|
