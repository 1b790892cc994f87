# Act.b half a grid step off the 5 nm grid
["Act.b"]
section = "5.5"
value = 0.2075
about = "Activ space"
