# Layout rule cases

Each .txt file in this folder is a small layout for the tests of layout/rules.py, one box a line as a layer name and the corners x1 y1 x2 y2 in um. The test writes each case as GDS in a temporary folder with draw.py, once in file order and once reversed, so that no case depends on the order in which its shapes are drawn. No GDS is kept here.
