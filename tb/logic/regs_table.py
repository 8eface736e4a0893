#!/usr/bin/env python3
"""The logic bench's register table, from rtl/regs.rdl (systemrdl-compiler), as a C++ header.

    python3 tb/logic/regs_table.py rtl/regs.rdl OUT.hpp

Every register, arrays unrolled, with its address and fields: bit range, software access, reset value
(none for a field that the hardware writes) and whether a write of 1 reads back as 0 (singlepulse).
"""
import sys

from systemrdl import RDLCompiler, RDLCompileError
from systemrdl.node import RegNode


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: regs_table.py REGS.rdl OUT.hpp")
    source, out = sys.argv[1], sys.argv[2]
    compiler = RDLCompiler()
    try:
        compiler.compile_file(source)
        root = compiler.elaborate()
    except RDLCompileError:
        sys.exit(f"regs_table.py: {source} does not compile")

    rows = []
    for node in root.descendants(unroll=True):
        if not isinstance(node, RegNode):
            continue
        fields = []
        for f in node.fields():
            reset = f.get_property("reset")
            fields.append('{"%s", %d, %d, %s, %s, 0x%xu, %s}' % (
                f.inst_name, f.low, f.high, "true" if f.is_sw_writable else "false",
                "true" if reset is not None else "false", reset or 0,
                "true" if f.get_property("singlepulse") else "false"))
        name = node.get_path(empty_array_suffix="").split(".", 1)[1]
        rows.append('    {"%s", 0x%02xu, {%s}},' % (name, node.absolute_address, ", ".join(fields)))
    if not rows:
        sys.exit(f"regs_table.py: {source} holds no register")

    with open(out, "w") as f:
        f.write(f"// Generated from {source} by tb/logic/regs_table.py; do not edit.\n")
        f.write("#pragma once\n\n#include <cstdint>\n#include <vector>\n\n")
        f.write("struct RegisterField {\n    const char* name;\n    unsigned low, high;\n    bool writable;\n"
                "    bool has_reset;\n    std::uint32_t reset;\n    bool singlepulse;\n};\n\n")
        f.write("struct Register {\n    const char* name;\n    std::uint32_t address;\n"
                "    std::vector<RegisterField> fields;\n};\n\n")
        f.write("inline const std::vector<Register>& register_table()\n{\n")
        f.write("    static const std::vector<Register> table = {\n")
        f.write("\n".join(rows) + "\n    };\n    return table;\n}\n")


if __name__ == "__main__":
    main()
