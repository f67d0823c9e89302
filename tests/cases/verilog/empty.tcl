# A table with no cells.
