import re
import subprocess
import sys
import tempfile
from pathlib import Path

WIDTH_PX = 1000
XSCHEMRC = "ihp-sg13g2/libs.tech/xschem/xschemrc"


def inline_styles(svg):
    """ImageMagick's own SVG renderer gives up after a few hundred uses of CSS classes, so each class
    reference becomes the style it names, ahead of any style the element already has."""
    styles = {name: " ".join(body.split()) for name, body in re.findall(r"\.(l\d+)\{([^}]*)\}", svg)}

    def element(match):
        tag = match.group(0)
        name = re.search(r'\sclass="(l\d+)"', tag)
        if not name:
            return tag
        tag = tag.replace(name.group(0), "")
        own = re.search(r'\sstyle="([^"]*)"', tag)
        if own:
            return tag.replace(own.group(0), f' style="{styles[name.group(1)]} {own.group(1)}"')
        return tag[:-1].rstrip("/").rstrip() + f' style="{styles[name.group(1)]}"' + ("/>" if tag.endswith("/>") else ">")

    return re.sub(r"<[^<>]+>", element, svg)


def main(arguments):
    if len(arguments) != 3:
        print("usage: schematics.py PDK_ROOT CELL.sch OUT.png", file=sys.stderr)
        return 2
    pdk_root, schematic, picture = arguments
    with tempfile.TemporaryDirectory() as work:
        svg = Path(work) / "sheet.svg"

        # Whole sheet with a margin, because zoom_full leaves free texts out in batch mode
        subprocess.run(["xschem", "-x", "-q", "--rcfile", str(Path(pdk_root) / XSCHEMRC),
                        "--tcl", "set undo_type memory; set dark_colorscheme 0",
                        "--command", f"xschem zoom_full; xschem zoom_out; xschem print svg {svg}", schematic],
                       check=True)
        svg.write_text(inline_styles(svg.read_text()))
        subprocess.run(["convert", "-font", "DejaVu-Sans", "-density", "250", "-background", "white", "-flatten",
                        str(svg), "-trim", "+repage", "-resize", f"{WIDTH_PX}x>", "-depth", "8", "-colors", "64",
                        f"PNG8:{picture}"], check=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
