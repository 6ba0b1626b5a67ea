# no guard ring; a contacted VSS strip joins the leaves' own substrate rings
base = "small_array"
ring = "none"
strip = true
