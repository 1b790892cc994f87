# Act.b one grid step above the kit's value, on the grid
["Act.b"]
section = "5.5"
value = 0.215
about = "Activ space"
