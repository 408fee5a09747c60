#!/usr/bin/env python3
# Flatten the style classes of an xschem SVG
import re
import sys

if len(sys.argv) != 3:
    sys.exit("usage: flatten_svg_styles.py SHEET.svg OUT.svg")
source, target = sys.argv[1:]
with open(source) as f:
    svg = f.read()

# read the layer classes of the style block
styles = {name: "".join(body.split()) for name, body in re.findall(r"\.(l\d+)\{([^}]*)\}", svg)}
if not styles:
    sys.exit(f"no layer styles in {source}")

# write each class out on its element, ahead of the element's own style
svg = re.sub(r'class="(l\d+)"([^>]*?)style="([^"]*)"',
             lambda m: f'{m[2]}style="{styles[m[1]]}{m[3]}"', svg)
svg = re.sub(r'class="(l\d+)"', lambda m: f'style="{styles[m[1]]}"', svg)
with open(target, "w") as f:
    f.write(svg)
print(f"flattened {len(styles)} layer styles into {target}")
