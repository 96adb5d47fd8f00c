# CTRL pin access ahead of global routing

# The setting stays with the router for the rest of the step, so the pin access that the global
# route step runs next uses it too.
pin_access -min_access_points 1
