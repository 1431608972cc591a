import os, sys
for k, v in sorted(os.environ.items()):
    if k.startswith("SIGNOFF"):
        print(k, "=", v[:3000])
sys.exit(1)
