[[rule]]
name = "NW.c1"
kind = "min"
value = 0.31
section = "8.1 DigiBnd Layer"
digibnd = true
