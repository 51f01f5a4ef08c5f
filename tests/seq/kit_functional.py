#!/usr/bin/env python3
import re
import sys

# Icarus rejects the kit's specify blocks, and their timing checks are what
# drive the delayed_* copies of each pin, so both are replaced by plain wires.
source, target = sys.argv[1:3]
text = open(source).read()
text = re.sub(r"(?ms)^\s*specify\b.*?^\s*endspecify\b", "", text)


def assign_delayed(match):
    names = re.findall(r"delayed_(\w+)", match[0])
    return match[0] + "".join(f"\n\tassign delayed_{name} = {name};" for name in names)


text = re.sub(r"(?m)^\s*wire\s+delayed_[^;]*;", assign_delayed, text)
open(target, "w").write(text)
