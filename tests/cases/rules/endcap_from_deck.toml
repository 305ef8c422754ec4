[[rule]]
name = "M2.c1"
kind = "min"
value = 0.05
section = "5.17 Metal(n=2-5)"
