# An entry that no generator reads
["Act.z"]
section = "5.5"
value = 0.21
about = "no such rule"
