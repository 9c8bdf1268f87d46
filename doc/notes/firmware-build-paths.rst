Relative paths in the firmware bench's builds
=============================================

The first run of the firmware bench with a relative SIGNOFF_DIR stopped in the gcc step with
"can't create build/.../brimdll.o". Each command runs inside its own folder, so a relative output
path pointed below that folder. A development build of the harness failed to link the same way,
because Verilator's make runs inside ``obj/`` and the static library was named relative to the
run folder. The bench now resolves its run folder to an absolute path, and every file it hands to
gcc, ar and Verilator is absolute.
