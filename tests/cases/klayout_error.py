# KLayout script that writes its output and then reports an error
import pya

layout = pya.Layout()
layout.create_cell("empty")
layout.write(output)  # noqa: F821
print("ERROR: a library failed to load")
