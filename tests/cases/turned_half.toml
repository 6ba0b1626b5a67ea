# two of the four sites turned by 180 degrees, so no way of facing holds a majority
base = "hand_centroids"
turn = [{site = [0, 0], to = "r180"}, {site = [1, 0], to = "r180"}]
