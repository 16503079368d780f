#!/usr/bin/env python3
import os
import sys

mode = os.environ.get("FAKE_NGSPICE_MODE", "good")
temperature = "27"

if mode == "dead":
    sys.exit(3)

for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "quit":
        break
    elif words[0] == "option" and words[1].startswith("temp="):
        temperature = words[1].split("=", 1)[1]
    elif words[0] == "tran":
        if mode == "error":
            print("Error: unknown subckt: xdut vdd 0 sentil")
        elif mode == "crash":
            sys.exit(5)
        elif mode == "stuck_temp":
            print("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000")
        elif mode != "no_temp":
            print(f"Doing analysis at TEMP = {float(temperature):f} and TNOM = 27.000000")
        print("No. of Data Rows : 101")
    elif words[0] == "print":
        if mode == "garbled":
            print("v(out) = ?#")
        else:
            print("v(out) = 9.000000e-01")
    sys.stdout.flush()
