# Common-centroid mirror arrays: placement in plain Tcl, then rows of fingers with dummy rows
