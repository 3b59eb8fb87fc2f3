# add the EXTBlock layer (111/0) that Magic leaves out of its GDS for rppd:
# the resistor's poly (body and heads) grown by 0.18 um (Rsil.e, EXT rules)
import sys
import klayout.db as db

src, dst = sys.argv[1], sys.argv[2]
ly = db.Layout()
ly.read(src)
polyres = ly.find_layer(128, 0)
gatpoly = ly.find_layer(5, 0)
extb = ly.layer(111, 0)
grow = int(round(0.18 / ly.dbu))
count = 0
for cell in ly.each_cell():
    if not cell.name.startswith("rppd_"):
        continue
    region = db.Region()
    for li in (polyres, gatpoly):
        if li is not None:
            region.insert(cell.shapes(li))
    if region.is_empty():
        sys.exit("extblock: no resistor poly in " + cell.name)
    cell.shapes(extb).insert(region.merged().sized(grow))
    count += 1
if count == 0:
    sys.exit("extblock: no rppd cell in " + src)
ly.write(dst)
print("extblock: %d resistor cells" % count)
