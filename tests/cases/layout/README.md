# Layout rule cases

Each .txt file in this folder is a small layout for the tests of layout/rules.py, one box a line as a layer name and the corners x1 y1 x2 y2 in um. The test writes each case as GDS in a temporary folder with draw.py, once in file order and once reversed, so that no case depends on the order in which its shapes are drawn. No GDS is kept here.

The test names every layer that a case does not draw with the `--absent` option of rules.py. A case drawn with `--drop LAYER` loses one of its layers while the option stays the same, which is how the test checks that a layer lost from a GDS is refused. Every case that must give figures draws an N+ area and a substrate tie, because rules.py refuses a cell without them.
