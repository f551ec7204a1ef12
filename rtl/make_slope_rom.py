"""Writes rtl/slope_rom.svh, the lookup table of 1 + L(x) = 1/x used by the correction.

Entry i holds round(4096 / x) for x = (i + 128)/256, so x runs from 0.5 to just under 1.5.
"""


def main():
    lines = ["// Lookup table of 1 + (1 - x)/x = 1/x for x = (index + 128)/256, in units of 1/4096.",
             "// Written by rtl/make_slope_rom.py; do not edit.",
             "function automatic logic [14:0] slope_lut(input logic [7:0] index);",
             "    case (index)"]
    for index in range(256):
        value = (4096 * 256 + (index + 128) // 2) // (index + 128)
        lines.append(f"        8'd{index}: return 15'd{value};")
    lines += ["        default: return 15'd0;", "    endcase", "endfunction"]
    with open("rtl/slope_rom.svh", "w") as out:
        out.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
