wurx slow bench
