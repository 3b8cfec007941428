import sys

mode, deck, log = sys.argv[1], sys.argv[3], sys.argv[5]  # MODE -b DECK -o LOG

if mode == "fail":
    print("fake ngspice: simulation aborted", file=sys.stderr)
    sys.exit(1)

# nolog leaves without writing a log
if mode == "good":
    with open(deck) as source, open(log, "w") as target:
        for line in source:
            if line.startswith("*> "):
                target.write(line[3:])
