"""Model against transistors"""

import sys

# The behavioural model is not built yet, so this bench has no figure to give.
print("model: the behavioural model is not built yet, so model.error_ua is not measured", file=sys.stderr)
sys.exit(1)
