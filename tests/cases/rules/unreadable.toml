# Cnt.f cut off in the middle of its table
["Cnt.f"
section = "5.14"
value =
