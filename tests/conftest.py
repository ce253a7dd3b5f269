import os

# The project is on ihp-sg13g2, whatever PDK the shell happens to export
os.environ["PDK"] = "ihp-sg13g2"
