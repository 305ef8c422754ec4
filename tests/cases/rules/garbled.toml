[[rule]]
name = "Cnt.f"
kind = "min"
value = 0.11
section = "5.14 Cont
