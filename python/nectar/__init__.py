# nectar trim package
