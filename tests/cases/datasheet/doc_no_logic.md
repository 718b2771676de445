# Datasheet case

<!-- generated begin: characteristics -->
<!-- generated end: characteristics -->

