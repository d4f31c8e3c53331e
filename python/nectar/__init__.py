# nectar: production trim of the nectar-sentry brown-out monitor.
