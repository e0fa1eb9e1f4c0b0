import atexit
import os
import shutil
import sys
import tempfile

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(kit, "python"), os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]

# The kit's PCell library writes each preprocessed module to a fixed name in the temp
# folder and deletes it once loaded, so two scripts at once can delete each other's
# files. Each run takes a temp folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
