[library]
lef = ["lef/{cell}.lef", "lef/ibcel_site.lef"]
cells = ["dcml_buf_1"]

[other]
cells = ["inv_1"]
