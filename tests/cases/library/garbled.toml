[library]
cells = ["inv_1", tap_1]
