<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Pitail: register the PCell library Pitail (CML cells for IHP SG13G2)</description>
 <version/>
 <category>pymacros</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name/>
 <menu-path/>
 <interpreter>python</interpreter>
 <dsl-interpreter-name/>
 <text>
# Registers the library Pitail when KLayout starts with this folder's parent (pitail/pcell) on
# KLAYOUT_PATH, after the kit's folder:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:/path/to/pitail/pcell klayout
# The library is bound to the technology sg13g2: it shows in the library browser of sg13g2
# layouts. It needs the engine binary (engine/target/release/pitail, or $PITAIL_ENGINE).
import os
import sys

_pitail_pcell = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if _pitail_pcell not in sys.path:
    sys.path.insert(0, _pitail_pcell)
try:
    import pitail_lib
    pitail_lib.register()
except Exception as _e:  # never stop KLayout's start: say why the library is missing
    sys.stderr.write(f"Pitail: the library Pitail was not registered: {_e}\n")
</text>
</klayout-macro>
