"""The technology: the rule table read from the kit's Magic tech file, the GDS layer map, the row
template and the corners. In: the kit's tech file. Out: the only home of numbers."""
