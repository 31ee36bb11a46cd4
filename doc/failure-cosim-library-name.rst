Co-simulation library built under a hidden name
================================================

The first build of the calibration logic through ``ngspice vlnggen`` finished without an error but left no vfc_calibration_cosim.so in build/cosim. The script names its library and its Verilator work folder after the first argument that ends in ``.v``. The sources end in ``.sv``, so it found none and wrote ``.so`` and ``_obj_dir`` under empty names.

The cosim target in flow/cosim.mk now builds in a fresh build/cosim, checks that ``.so`` exists, prints the build log when it does not, and renames the library to vfc_calibration_cosim.so.
