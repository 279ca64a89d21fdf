"""Device lines with junction areas, for the netlist generators beside this file."""

KINDS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8",
         "nl": "sky130_fd_pr__nfet_01v8_lvt", "pl": "sky130_fd_pr__pfet_01v8_lvt"}


def dev(name, d, g, s, b, kind, w, l=0.15, reason="", m=1):
    area = round(0.29 * w, 4)
    perimeter = round(2 * (w + 0.29), 4)
    # the kit's mismatch divides by sqrt(l*w*mult), so mult goes with m
    multiplier = f" m={m} mult={m}" if m > 1 else ""
    return (f"{name} {d} {g} {s} {b} {KINDS[kind]} w={w} l={l} ad={area} as={area} "
            f"pd={perimeter} ps={perimeter}{multiplier}   ; {reason}")
