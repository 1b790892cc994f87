# Act.b 0.1 nm off the 5 nm grid
["Act.b"]
section = "5.5"
value = 0.2101
about = "Activ space"
