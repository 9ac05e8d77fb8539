import os

os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("FLOW_HOME", "/opt/orfs/flow")
