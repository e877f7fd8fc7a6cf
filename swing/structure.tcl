# The structure check: guard rings, dummy rows and end dummies of the built cells
