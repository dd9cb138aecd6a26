# ==============================================================================
#  __init__.py   layout checks
# ==============================================================================

# The checks are not imported here, because each one also runs as
# "python -m rhomemtile.checks.<name>" and runpy warns when the package has
# already imported the module it is about to run.
