* Steps test deck
xone a b cell_one
