# Figures and features not yet met

Nothing here is a table, so nothing can be counted.
